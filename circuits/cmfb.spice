.subckt cmfb outp outn vcmfb vbn vdd vss

* output common mode, 4 mohm a side so the outputs see at least 1 mohm
* the capacitors bypass the sense resistors, so vsense adds no pole to the loop
rsense_p outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=4000
rsense_n outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=4000
xcsense_p outp vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsense_n outn vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vdd/2 reference, two matched 500 kohm halves
rref_top vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=500
rref_bot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=500
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* error pair, lvt for headroom under vdd/2 at 1.62 v
* narrow enough that ctail stays low and the pair keeps 50 mv of vds beyond vdsat at ss_cold
xpair_s dsense vsense ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_r vcmfb vref ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diodes
* the one on the reference side is a unit of the output-stage loads, so 5 ua here sets 50 ua there.
* a rising output common mode steers current away from it, vcmfb rises and the loads pull back.
xdiode_s dsense dsense vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_r vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cwire_vcmfb vcmfb vss 40f
cwire_vsense vsense vss 10f

.ends cmfb
