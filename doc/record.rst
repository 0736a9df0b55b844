Model records
=============

The macro's behavioural model (bioamp/model.py) is run on two sampled records of 10 s at
2 kS/s by bioamp/record.py. Both records are made in the frequency domain from white Gaussian
samples with a fixed seed each, so the printed figures repeat exactly for the same parameters.
A record of 10 s gives bins of 0.1 Hz, and the 40 Hz tone and both band edges fall exactly on a
bin.

The noise record is the macro's input-referred noise as the ADC samples it. Its density is the
model's input_noise (the terms that ngspice simulates) plus junction_noise, the model's estimate
of the switch junctions' noise, which ngspice leaves out. Its rms from 1 Hz to 500 Hz is the sum
of its bin powers over the band, printed beside the model's integral of the same density.

The tone record is a 2 mVpp 40 Hz differential tone on the electrodes with noise of the same
density, drawn from its own seed, both taken to out. The tone is carried by the model's transfer
at 40 Hz (magnitude and phase) and the noise by the transfer's magnitude at each bin. The gain is
read from the 40 Hz bin, and the signal-to-noise ratio is the power of that bin against the
rest of the 1 Hz to 500 Hz band. The model's figures beside them are its gain at 40 Hz and the
same tone against its output noise integrated over the band.

Running
-------

``make record`` runs the model bench at tt and then the records::

    signoff sim signoff/bioamp.toml model --corner tt --out build/model
    python3 -m bioamp.record build/model/spec/model/tt/model_parameters.json --plots doc/plots

The script prints its figures as ``name = value`` lines and writes doc/plots/record_noise.png
and doc/plots/record_tone.png. A missing or unreadable parameter file, a parameter that is not
a number or not finite, or a figure that comes out non-finite stops it with a one-line reason
and a non-zero exit, before any plot is written.

Results at tt
-------------

The figures below come from the model, with parameters from the model bench at tt (extracted
ota, schematic bias, coupling and follower), printed by ``make record`` on commit 6d82b32. The
run completed without a failure.

====================================== ============ ============ ===========
figure                                 record       model        name
====================================== ============ ============ ===========
input-referred noise, 1 Hz to 500 Hz   2.944 uVrms  2.965 uVrms  noise_uvrms
gain at 40 Hz                          39.939 dB    39.940 dB    gain_db
signal-to-noise ratio, 2 mVpp tone     47.68 dB     47.57 dB     snr_db
====================================== ============ ============ ===========

The model's name for each figure has a ``model_`` prefix. The noise record falls 0.7 % below
the model's integral, which is about the spread expected of one record of 4991 bins.

Note that the records hold only the band up to 1 kHz. The noise that sampling at 2 kS/s folds
into the band from above is not in them, and the model bench gives it as a separate estimate
(aliased_uvrms, 4.00 uVrms at tt). The model is linear, so the tone record carries no
distortion, and the follower's DC shift is left out of the output.

.. image:: plots/record_noise.png

.. image:: plots/record_tone.png
