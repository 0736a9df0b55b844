# a reduced macro configuration for the datasheet tests
kind = "models"

[library]
cells = ["bias", "ota", "coupling", "fvf", "detector"]

[[cell]]
name = "ota"
layout = "build/layout/ota.mag"

[[cell]]
name = "fvf"
layout = "build/layout/fvf.mag"

[[cell]]
name = "coupling"
layout = "build/layout/coupling.mag"

[[cell]]
name = "bias"
layout = "build/layout/bias.mag"

[[cell]]
name = "detector"
layout = "build/layout/detector.mag"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "noise"
figure = "noise.vin_uvrms"
max = 6
unit = "uVrms"
about = "input-referred noise integrated from 1 Hz to 500 Hz, .noise"

[[spec]]
name = "idd"
figure = "idd.idd_ua"
max = 5
unit = "uA"
about = "supply current with the trim at mid code, transistors"
corners = ["tt"]

[[spec]]
name = "trim_spread"
figure = "trim.untrimmed_error_pct"
stretch = true
statistic = "sigma"
unit = "%"
about = "spread of the supply current error at mid code before trim, 27 C and 1.8 V, reported"
samples = 3
corners = ["tt", "ss", "ff"]

[[spec]]
name = "startup"
figure = "startup.t_settle_us"
max = 100
unit = "us"
about = "bias start-up, from the end of the supply ramp until every bias current stays within 2% of its final value"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
max = 20
unit = "%"
about = "model integrated noise from 1 Hz to 500 Hz against the transistors"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
stretch = true
unit = "dB"
about = "CMRR at 50 Hz in the worst mismatch sample"
samples = 3
corners = ["tt", "ss", "ff"]

[[spec]]
name = "recovery"
figure = "recovery.t_recover_ms"
max = 1000
unit = "ms"
about = "time until ota_out is back within 0.15 V of vref after a 50 mV step on either electrode, either polarity, fast high"

[[spec]]
name = "recovery_300"
figure = "recovery.t_recover_ms"
max = 300
unit = "ms"
about = "time until ota_out is back within 0.15 V of vref after a 300 mV step on either electrode, either polarity, fast high"
at = {step = 0.3, bound = 0.4}
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name = "dwell"
figure = "recovery.dwell_ms"
min = 120
unit = "ms"
about = "shortest dwell of fast restore, from a 50 mV electrode step until rst rises, longer than the widest qrs"

[[spec]]
name = "ota_dc_gain"
figure = "ota_ol.dc_gain_db"
min = 85
unit = "dB"
about = "OTA open-loop DC gain, lowest over the output swing of vref plus or minus 0.12 V"

[[spec]]
name = "standby"
figure = "standby.standby_na"
max = 10
unit = "nA"
about = "supply current with en low and the ibias sink off, the bench's 1 Gohm at ibias included"

[[spec]]
name = "wake"
figure = "wake.t_wake_us"
max = 1000
unit = "us"
about = "from en rising until ota_out stays within 0.12 V of vref, after a supply ramp and after standby"
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name = "restore"
figure = "restore.t_restore_us"
max = 1000
unit = "us"
about = "from en rising after a 100 us low pulse until ota_out stays within 0.12 V of vref, after a 300 mV electrode step"
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 39.5
max = 40.5
unit = "dB"
about = "gain at 100 Hz from the electrode pair to the follower output, AC, in every mismatch sample"
samples = 3
corners = ["tt", "ss", "ff"]

[[spec]]
name = "ota_offset"
figure = "offset.ota_offset_mv"
max = 20
unit = "mV"
about = "distance of ota_out from vref at the operating point with en high and code 7"
samples = 3
corners = ["tt", "ss", "ff"]

[[spec]]
name = "window"
figure = "window.window_margin_mv"
min = 0
unit = "mV"
about = "least distance of a window edge, as ovl switches, inside the band from the largest in-range output (vref plus or minus 0.3 V) to the follower's clip (gain 0.5)"
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name = "no_false_restore"
figure = "no_false_restore.restores"
max = 0
unit = "restores"
about = "restores during a beat train, ten periods of a 6 mVpp 40 Hz tone, and the 2 mVpp tone on the 100 mV electrode offset"
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name = "ovl_mark"
figure = "ovl_mark.unmarked_samples"
max = 0
unit = "samples"
about = "samples at any phase of the 2 kS/s clock taken while ota_out is outside the window or rst is high with ovl low"

[[spec]]
name = "ovl_response"
figure = "ovl_mark.ovl_delay_us"
max = 20
unit = "us"
about = "time from a 300 mV electrode step until ovl rises"

[[spec]]
name = "range"
figure = "range.thd_pct"
max = 1
unit = "%"
about = "THD at the follower output for a 6 mVpp 40 Hz differential input over four tone periods"
at = {amplitude = 6}

[[spec]]
name = "range_sweep"
figure = "range.thd_pct"
stretch = true
unit = "%"
about = "THD of larger tones, reported, from which the datasheet gives the largest amplitude at most 1 %"
at = {amplitude = [7, 8]}
