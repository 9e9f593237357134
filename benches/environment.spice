* bench environment: core rail shunt, its load, sense lines and adc sampling inputs

.subckt shunt_taps rail load inp inn tap_p tap_n vss params: line_p=1550 line_n=1550
* 1 mohm of metal4, 46 squares wide
rshunt rail load sky130_fd_pr__res_generic_m4 w=460 l=10
rtap_p rail tap_p sky130_fd_pr__res_generic_m4 w=10 l=1
rtap_n load tap_n sky130_fd_pr__res_generic_m4 w=10 l=1

* sense lines, 200 ohm at tt and 0.5 pf each
* 1 um of metal1 keeps the width bias small: 1550 um reads 200 ohm at tt, 217 at ss_cold, 296 at ss_hot
* and 206 at ff_hot, where the minimum width spread from 233 to 527 ohm. 7750 um is 1 kohm at tt.
vsense_p tap_p line_in_p 0
vsense_n tap_n line_in_n 0
rline_p line_in_p inp sky130_fd_pr__res_generic_m1 w=1 l={line_p}
rline_n line_in_n inn sky130_fd_pr__res_generic_m1 w=1 l={line_n}
xcline_p inp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_n inn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends shunt_taps

.subckt shunt_load set load vss
* the kit's metal4 spreads from 1.00 to 1.45 mohm over the corners, so the load copies the current
* that the set voltage drives through a replica of the shunt, and the taps see the set voltage
vreplica set replica 0
rreplica replica vss sky130_fd_pr__res_generic_m4 w=460 l=10
fload load vss vreplica 1
.ends shunt_load

.subckt adc_input in track vref vdd vss
* gate drive from the track line of chop_clock
xtrack_b track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_2

* track switch into the 1 pf sampling capacitor
xtn in track hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp in track_b hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* returned to vref between tracks
xrn hold track_b vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp hold track vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends adc_input
