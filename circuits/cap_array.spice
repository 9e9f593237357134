.subckt cap_array cin_p cin_n fb_p fb_n vg_p vg_n vss

* 0.5 pF units, top plate c0 on vg
* w = l = 15.66 gives 0.500 pF at tt from the model's 2 fF/um2, 0.19 fF/um of perimeter and 0.025 um edge bias
* vg_p and vg_n take their dc level from the pseudo-resistors in input_bias

* input capacitors, p side
xcin_p1 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p2 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p3 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p4 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p5 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p6 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p7 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p8 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p9 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p10 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p11 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p12 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p13 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p14 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p15 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p16 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p17 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p18 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p19 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_p20 vg_p cin_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input capacitors, n side
xcin_n1 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n2 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n3 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n4 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n5 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n6 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n7 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n8 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n9 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n10 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n11 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n12 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n13 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n14 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n15 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n16 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n17 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n18 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n19 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin_n20 vg_n cin_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* feedback capacitors
xcfb_p vg_p fb_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfb_n vg_n fb_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends cap_array
