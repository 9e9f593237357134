.subckt input_pair g_p g_n d_p d_n cs

* four 50 um fingers a side for gm near 300 us at 20 ua in weak inversion, l = 1 for flicker and matching
* the pair sits in its own n-well tied to cs, so there is no body effect
xp1 d_p g_p cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xn1 d_n g_n cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xn2 d_n g_n cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp2 d_p g_p cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp3 d_p g_p cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xn3 d_n g_n cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xn4 d_n g_n cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp4 d_p g_p cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* end dummies, held off
xdummy1 cs cs cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdummy2 cs cs cs cs sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

.ends input_pair
