.subckt meiro_chop inp inn outp outn ibias ph1 ph2 settle rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd vss
xchop_in inp inn cin_p cin_n input_ph1 input_ph2 vdd vss chopper
xjoin cin_p cin_n input_join vdd vss plate_join
xchop_fb outn outp fb_p fb_n ph1 ph2 vdd vss chopper
xcaps cin_p cin_n fb_p fb_n vg_p vg_n vss cap_array
xvg vg_p vg_n vcmi ipr settle vdd vss input_bias
xpair vg_p vg_n d_p d_n cs input_pair
xota d_p d_n cs outp outn ph1 ph2 vtail vtcas vcmfb vdd vss ota
xcmfb outp outn vcmfb vbn vdd vss cmfb
xrrl outp outn d_p d_n demod_ph1 demod_ph2 rrl_clear rrl_fast vcmi ipr vtail vbn vdd vss ripple_loop
xbias ibias vcmi ipr vtail vtcas vbn vdd vss bias
.ends meiro_chop

.include circuits/ripple_loop.spice
