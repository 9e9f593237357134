.subckt rrl_sense outp outn sense_p sense_n

* sense capacitors, top plates on the demodulator
xcs_p sense_p outp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcs_n sense_n outn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends rrl_sense
