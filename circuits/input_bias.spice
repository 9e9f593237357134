.subckt input_bias vg_p vg_n vcmi ipr settle vdd vss

* pseudo-resistor bias replica
* ipr (100 nA) returns to vcmi through this diode, which holds ipr one weak-inversion vgs above vcmi.
* the pseudo-resistors see the same vgs at the same source level, so r = ut / isat tracks the replica
* current. 250 fingers of the pseudo-resistor width at 1/16 of its length set r near 0.8 gohm.
xrep ipr ipr vcmi vss sky130_fd_pr__nfet_01v8 w=125 l=1 nf=250 ad=18.13 as=18.13 pd=197.5 ps=197.5

* pseudo-resistor, p side
* narrow devices keep the junction leakage on vg and mid_p small against the 70 pA that each device
* passes at 105 C before it saturates. w = 0.42 at l = 20 finds no operating point at ss_cold in ngspice.
xrp1 vg_p ipr mid_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xrp2 mid_p ipr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0525 as=0.145 pd=0.71 ps=1.58

* pseudo-resistor, n side
xrn1 vg_n ipr mid_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xrn2 mid_n ipr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0525 as=0.145 pd=0.71 ps=1.58

* reset switches, closed while settle is high
* minimum size, because half of the channel charge lands on vg at release
xsp vg_p settle vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn vg_n settle vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dc levels: vg_p, vg_n, mid_p and mid_n through the pseudo-resistors to vcmi, ipr through the replica diode

.ends input_bias
