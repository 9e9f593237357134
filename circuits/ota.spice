.subckt ota d_p d_n cs outp outn ph1 ph2 vtail vtcas vcmfb vdd vss

* tail, four units of the bias diode for 40 ua
xtail1 tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail3 tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail4 tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode, wide for a small vdsat under the pair at 1.62 v
* tail sits at vtcas plus one vsg, and cs at vcmi plus the pair's vsg.
* at w = 20 the tail kept 42 mv beyond vdsat at ss, 105 c with the poly low, and w = 40 gives it 85 mv
* while the cascode's own margin moves little, since its vsg and vdsat fall together.
xcas1 cs vtcas tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcas2 cs vtcas tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcas3 cs vtcas tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcas4 cs vtcas tail vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage loads
* the pair's drains sit one load vgs up, so w/l = 2 a side rather than 1 lowers them by about 140 mv at ss, 105 c
* and leaves the pair its margin there. gm rises to about a third of the pair's, and with 256 um2 a side the loads add
* about as much noise at 250 khz as the pair.
xload_p1 d_p dcm vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xload_p2 d_p dcm vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xload_n1 d_n dcm vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xload_n2 d_n dcm vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18

* first-stage common mode
* dcm is the mean of d_p and d_n, so the loads are diodes to the common mode and current sources to the difference.
* d_p and d_n thus hold their common mode in this local loop, apart from the cmfb, and their difference in the amplifier's feedback.
* 4 mohm keeps the first-stage gain, and the capacitors keep the local loop from ringing.
rsense_p d_p dcm vss sky130_fd_pr__res_high_po w=0.35 l=4000
rsense_n d_n dcm vss sky130_fd_pr__res_high_po w=0.35 l=4000
xcsense_p d_p dcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsense_n d_n dcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output chopper gate drive
xinv1p ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output chopper, straight in ph1 and crossed in ph2
* small gates, since only the second-stage gate charge flows here, and s_p and s_n follow d_p and d_n through them
xsw1n s_p ph1 d_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1p s_p ph1b d_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2n s_n ph1 d_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2p s_n ph1b d_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3n s_n ph2 d_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw3p s_n ph2b d_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw4n s_p ph2 d_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4p s_p ph2b d_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dead-time clamp
* while both phases are low the output chopper leaves d_p and d_n open, and the charge that the other
* choppers' gates put on vg would drive them some 150 mV apart. shorting them holds the first stage's output
* at zero difference until the next phase reconnects the drivers.
xdead_p1 dead_mid ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead_p2 dead ph2 dead_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead_n1 dead ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdead_n2 dead ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp d_p dead d_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second-stage drivers, five load units a side at the load's vgs, so 50 ua follows the tail
* their offset reaches the input divided by the first-stage gain (about 100), so the units are large
xdrv_p1 outp s_p vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_p2 outp s_p vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_p3 outp s_p vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_p4 outp s_p vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_p5 outp s_p vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_n1 outn s_n vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_n2 outn s_n vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_n3 outn s_n vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_n4 outn s_n vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
xdrv_n5 outn s_n vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18

* second-stage loads, ten units of the cmfb diode a side
* outp and outn hold their common mode in the cmfb loop
* l = 6 for matching: at l = 1.5 their mismatch left up to 6 mv at the driver gates, 60 uv at the input
xpl_p1 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p2 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p3 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p5 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p6 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p8 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p9 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_p10 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n1 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n2 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n4 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n5 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n6 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n7 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n8 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n9 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpl_n10 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller compensation, 10 pf for a 5 mhz unity-gain frequency with gm1 near 320 us
* 5 kohm, near 1/gm of the drivers, moves the right-half-plane zero out of the way
rzero_p outp mz_p vss sky130_fd_pr__res_high_po w=1 l=15
rzero_n outn mz_n vss sky130_fd_pr__res_high_po w=1 l=15
xcc_p s_p mz_p sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcc_n s_n mz_n sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* estimated wire loads
cwire_d_p d_p vss 30f
cwire_d_n d_n vss 30f
cwire_s_p s_p vss 20f
cwire_s_n s_n vss 20f
cwire_outp outp vss 50f
cwire_outn outn vss 50f

.ends ota
