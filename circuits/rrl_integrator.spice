.subckt rrl_integrator in_p in_n int_p int_n rrl_clear rrl_fast vcmi ipr vtail vdd vss

* tail, 16 ua from the bias diode
* gm sets how fast vint follows the virtual grounds through the small fast capacitors
xtail cs vtail vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair
* about 200 um2 a side, because the residual ripple is about twice this pair's offset,
* and no more, since its gate capacitance slows the integrator in the fast window
xin_p int_n in_p cs cs sky130_fd_pr__pfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
xin_n int_p in_n cs cs sky130_fd_pr__pfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58

* loads, diodes to the common mode as in the first stage
* long and strongly inverted, so their mismatch reaches the input reduced by gm
xload_p int_p cm vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_n int_n cm vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
rsense_p int_p cm vss sky130_fd_pr__res_high_po w=0.35 l=4000
rsense_n int_n cm vss sky130_fd_pr__res_high_po w=0.35 l=4000
xcsense_p int_p cm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsense_n int_n cm sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input dc path to vcmi, the first stage's pseudo-resistors
xrp1 in_p ipr mid_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xrp2 mid_p ipr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0525 as=0.145 pd=0.71 ps=1.58
xrn1 in_n ipr mid_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xrn2 mid_n ipr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0525 as=0.145 pd=0.71 ps=1.58

* fast integrating capacitors, always in
xcfast_p int_n in_p sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xcfast_n int_p in_n sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* slow integrating capacitors
* while rrl_fast is high their inner plates sit on vcmi, which the virtual grounds also sit near,
* so they already hold the integrator's state when they are switched in
xcslow_p int_n slow_p sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcslow_n int_p slow_n sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xinv_p fast_b rrl_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n fast_b rrl_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_p slow_p rrl_fast vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_n slow_n rrl_fast vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin_p slow_p fast_b in_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin_n slow_n fast_b in_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear
* the virtual grounds go to vcmi, since a supply ramp couples the outputs' rise through the sense
* capacitors and leaves them near vdd, where the pseudo-resistors would take milliseconds to return them
xreset_p in_p rrl_clear vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n in_n rrl_clear vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_out int_p rrl_clear int_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rrl_integrator
