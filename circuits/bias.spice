.subckt bias ibias vcmi ipr vtail vtcas vbn vdd vss

* reference diode, weak inversion so that every sink keeps working near 0.1 v
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail gate and cascode gate
* the 22 kohm drop and the wide cascode leave the tail units their vdsat plus 85 mv, least at ss, 105 c with the poly low.
* a longer resistor would buy the tail more only by lowering vcmi, which falls to 0.09 v at ss_cold.
xsink_tail vtcas ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
rshift vtail vtcas vss sky130_fd_pr__res_high_po w=1 l=68
xdiode_tail vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cmfb tail gate
* taken from a tail unit, so the output stage's nmos and pmos currents follow the same reference
xsrc_n nsrc vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_n vbn vtcas nsrc vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica of half the tail and its cascode, in units of the ota's
xrep_tail1 rtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_tail2 rtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_cas1 rcs vtcas rtail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrep_cas2 rcs vtcas rtail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* replica common source
* rcs settles one weak-inversion vsg above vtcas, which is below the cascode's own vsg.
* the width sets the cascode's margin: with two units it fell to -4 mv at ff_hot, four give 40 mv there.
* more units would starve the vcmi sink at ss_cold, where vcmi falls to 0.09 v.
xlevel1 vss vtcas rcs rcs sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xlevel2 vss vtcas rcs rcs sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xlevel3 vss vtcas rcs rcs sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xlevel4 vss vtcas rcs rcs sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* vcmi
* half a pair side at the pair's current density, as a diode from rcs, so vcmi is rcs less the pair's vsg.
* the diode and the level shifter make vcmi a node of about 12 kohm, and the mim holds it while the reset
* switches charge the virtual grounds.
xrep_pair1 vcmi vcmi rcs rcs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrep_pair2 vcmi vcmi rcs rcs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsink_cmi vcmi ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pseudo-resistor current
* 1 ua through ten diode units and one unit out, so 100 na leaves ipr
* the sink is 2.4 um rather than 2 because narrow devices carry less than their share
xsink_pr prg ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38
xdiode_pr1 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr2 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr3 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr4 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr5 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr6 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr7 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr8 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr9 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pr10 prg prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc_pr ipr prg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_vcmi vcmi vss 60f
cwire_vtail vtail vss 40f
cwire_vtcas vtcas vss 40f
cwire_vbn vbn vss 20f

.ends bias
