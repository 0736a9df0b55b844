* subhertzbioamp macro, hand-written above the xschem leaf cells

.subckt bioamp vdd vss elp eln vref ibias en trim3 trim2 trim1 trim0 out fast ovl
xbias vdd vss ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b bias
xcoupling vss elp eln vref inp inn rst en_b ota_out coupling
xota vdd vss inp inn ota_out tail vcn vcp ota
xfvf vdd vss ota_out out ifvf fvf
xdetector vdd vss ibias en en_b fast ota_out vref rst ovl restore restore_b detector

* estimated wire loads between blocks
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_feedback ota_out inn 1f
cw_ota_out ota_out vss 20f
cw_out out vss 20f
cw_tail tail vss 10f
cw_vcn vcn vss 10f
cw_vcp vcp vss 10f
cw_ifvf ifvf vss 10f
cw_rst rst vss 10f
cw_en_b en_b vss 10f
cw_restore restore vss 10f
cw_restore_b restore_b vss 10f
cw_ovl ovl vss 20f
.ends
