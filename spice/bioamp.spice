* subhertzbioamp macro, hand-written above the xschem leaf cells

.subckt bioamp vdd vss elp eln vref ibias en trim3 trim2 trim1 trim0 out fast ovl
xbias vdd vss ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b bias
xcoupling vdd vss elp eln vref inp inn rst en_b ota_out cp cn coupling
xwells vss cp cn coupling_wells
xota vdd vss inp inn ota_out tail vcn vcp ota
xfvf vdd vss ota_out out ifvf ifvf fvf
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

* junctions of the pseudo-resistor wells (2.56 um x 2.61 um each, as drawn) to the
* substrate, which neither the fet model nor the extraction holds. The anodes stay
* on vss, where the model's series resistance of 9e-10 ohm gives no false current.
.subckt coupling_wells vss cp cn
xdwp vss cp sky130_fd_pr__model__parasitic__diode_pd2nw area=6.68 perim=10.34
xdwn vss cn sky130_fd_pr__model__parasitic__diode_pd2nw area=6.68 perim=10.34
.ends
