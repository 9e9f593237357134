meiro-chop model: chopper edges into the input pair over two chopping periods

* three copies of the input network, each with sense lines, input and feedback choppers, capacitor array,
* pseudo-resistors and the input pair: one quiet, one with 20 mv across the taps and the outputs at ratio
* times that, and one with the outputs 20 mv further apart.
* the pair's drains are held at the first stage's level, so their currents are what the first stage
* passes to the miller integrator. the ota's output chopper sits apart, between sources at that level.

.include output_chopper.spice

* supplies and bias
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcmi vcmi 0 {vcmi}
vfirst first 0 {first_stage}

* phases through the clock's output cells, ph1 for counts 1 to 31 and ph2 for counts 33 to 63 of 62.5 ns.
* ph1 is high at the operating point, so every plate starts driven and the first period is already steady.
vph1_a ph1_a 0 pulse({vdd} 0 1999.5n 1n 1n 2061.5n 4u)
vph2_a ph2_a 0 pulse(0 {vdd} 2062.5n 1n 1n 1936.5n 4u)
vsettle settle 0 0
xbuf_ph1 ph1_a 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
xbuf_ph2 ph2_a 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_2

* quiet: no input and level outputs
vtap_quiet_p tap_quiet_p 0 0.9
vtap_quiet_n tap_quiet_n 0 0.9
vline_quiet tap_quiet_p line_quiet_p 0
rline_quiet_p line_quiet_p inp_quiet sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_quiet_n tap_quiet_n inn_quiet sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_quiet_p inp_quiet 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_quiet_n inn_quiet 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
voutp_quiet outp_quiet half 0
voutn_quiet half outn_quiet 0
xchop_in_quiet inp_quiet inn_quiet cin_quiet_p cin_quiet_n ph1 ph2 vdd 0 chopper
xchop_fb_quiet outn_quiet outp_quiet fb_quiet_p fb_quiet_n ph1 ph2 vdd 0 chopper
xcaps_quiet cin_quiet_p cin_quiet_n fb_quiet_p fb_quiet_n vg_quiet_p vg_quiet_n 0 cap_array
ipr_quiet vdd ipr_quiet 100n
xvg_quiet vg_quiet_p vg_quiet_n vcmi ipr_quiet settle vdd 0 input_bias
itail_quiet vdd cs_quiet 40u
xpair_quiet vg_quiet_p vg_quiet_n d_quiet_p d_quiet_n cs_quiet input_pair
vd_quiet_p d_quiet_p first 0
vd_quiet_n d_quiet_n first 0

* balanced: 20 mv across the taps, outputs apart by the capacitor ratio times that
vtap_balanced_p tap_balanced_p 0 0.91
vtap_balanced_n tap_balanced_n 0 0.89
vline_balanced tap_balanced_p line_balanced_p 0
rline_balanced_p line_balanced_p inp_balanced sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_balanced_n tap_balanced_n inn_balanced sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_balanced_p inp_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_balanced_n inn_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
voutp_balanced outp_balanced half {0.01 * ratio}
voutn_balanced half outn_balanced {0.01 * ratio}
xchop_in_balanced inp_balanced inn_balanced cin_balanced_p cin_balanced_n ph1 ph2 vdd 0 chopper
xchop_fb_balanced outn_balanced outp_balanced fb_balanced_p fb_balanced_n ph1 ph2 vdd 0 chopper
xcaps_balanced cin_balanced_p cin_balanced_n fb_balanced_p fb_balanced_n vg_balanced_p vg_balanced_n 0 cap_array
ipr_balanced vdd ipr_balanced 100n
xvg_balanced vg_balanced_p vg_balanced_n vcmi ipr_balanced settle vdd 0 input_bias
itail_balanced vdd cs_balanced 40u
xpair_balanced vg_balanced_p vg_balanced_n d_balanced_p d_balanced_n cs_balanced input_pair
vd_balanced_p d_balanced_p first 0
vd_balanced_n d_balanced_n first 0

* apart: 20 mv across the taps, outputs 20 mv further apart
vtap_apart_p tap_apart_p 0 0.91
vtap_apart_n tap_apart_n 0 0.89
vline_apart tap_apart_p line_apart_p 0
rline_apart_p line_apart_p inp_apart sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_apart_n tap_apart_n inn_apart sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_apart_p inp_apart 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_apart_n inn_apart 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
voutp_apart outp_apart half {0.01 * ratio + 0.01}
voutn_apart half outn_apart {0.01 * ratio + 0.01}
xchop_in_apart inp_apart inn_apart cin_apart_p cin_apart_n ph1 ph2 vdd 0 chopper
xchop_fb_apart outn_apart outp_apart fb_apart_p fb_apart_n ph1 ph2 vdd 0 chopper
xcaps_apart cin_apart_p cin_apart_n fb_apart_p fb_apart_n vg_apart_p vg_apart_n 0 cap_array
ipr_apart vdd ipr_apart 100n
xvg_apart vg_apart_p vg_apart_n vcmi ipr_apart settle vdd 0 input_bias
itail_apart vdd cs_apart 40u
xpair_apart vg_apart_p vg_apart_n d_apart_p d_apart_n cs_apart input_pair
vd_apart_p d_apart_p first 0
vd_apart_n d_apart_n first 0

* output chopper, both sides held
vod_p od_p first 0
vod_n od_n first 0
vos_p os_p first 0
vos_n os_n first 0
xout_chop od_p od_n os_p os_n ph1 ph2 vdd 0 output_chopper

.control
option sparse
set filetype=ascii
save ph1 ph2 vline_balanced#branch vos_p#branch vos_n#branch
save vd_quiet_p#branch vd_quiet_n#branch vd_balanced_p#branch vd_balanced_n#branch vd_apart_p#branch vd_apart_n#branch
tran 0.1n 5u 0 0.5n
write edges.raw
.endc
.end
