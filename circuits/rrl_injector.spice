.subckt rrl_injector int_p int_n d_p d_n vss

* tails, resistors to vss
* a transistor tail in weak inversion put 2qI of noise current into each first-stage output, which alone
* raised the input noise at 250 khz by 9%. the resistor's 4kT/R is a sixth of that at the same current.
rtail_p src_p vss vss sky130_fd_pr__res_high_po w=0.35 l=80
rtail_n src_n vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* degenerated pair, lvt for headroom under the integrator's outputs
xm_p d_n int_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_n d_p int_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rdeg src_p src_n vss sky130_fd_pr__res_high_po w=0.35 l=150

.ends rrl_injector
