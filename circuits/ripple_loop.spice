.subckt ripple_loop outp outn d_p d_n ph1 ph2 rrl_clear rrl_fast vcmi ipr vtail vbn vdd vss
xsense outp outn sense_p sense_n rrl_sense
xdemod sense_p sense_n in_p in_n ph1 ph2 vcmi vtail vbn vdd vss rrl_demod
xint in_p in_n int_p int_n rrl_clear rrl_fast vcmi ipr vtail vdd vss rrl_integrator
xinj int_p int_n d_p d_n vss rrl_injector
.ends ripple_loop
