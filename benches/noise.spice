meiro-chop input noise at 250 kHz with the choppers held

* ngspice has no periodic noise analysis, so vn_nv is an estimate of the chopped floor, taken from .noise
* at 250 khz with ph1 held. there the held amplifier sees the white and flicker sources that chopping moves to baseband.

.include benches/environment.spice
.include circuits/meiro_chop.spice

* supplies, reference and held phases
vdd vdd 0 {vdd}
iref vdd ibias 10u
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vsettle settle 0 0
vclear rrl_clear 0 0
vfast rrl_fast 0 0
vjoin input_join 0 0
vhalf vhalf 0 {vdd/2}

* sense lines from the 0.9 v common mode, 200 ohm and 0.5 pf each
* vin in the p line is the input that .noise refers to
vcm cm 0 0.9
vin cm inp_s dc 0 ac 1
rline_p inp_s inp sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_n cm inn sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

xdut inp inn outp outn ibias ph1 ph2 settle rrl_clear rrl_fast ph1 ph2 input_join ph1 ph2 vdd 0 meiro_chop

* adc inputs held in track
vtrack track 0 {vdd}
xadc_p outp track vhalf vdd 0 adc_input
xadc_n outn track vhalf vdd 0 adc_input

* bench-only dc fixture
* held phases leave cfb with no dc path, so 20 gohm (20 times the vg path) closes the loop at dc with a gain near 21.
* the level vcmi - vdd/2 keeps it from pulling vg off vcmi, and noisy=0 keeps it out of the result.
efix_p fix_p xdut.fb_p xdut.vcmi vhalf 1
rfix_p fix_p xdut.vg_p 20g noisy=0
efix_n fix_n xdut.fb_n xdut.vcmi vhalf 1
rfix_n fix_n xdut.vg_n 20g noisy=0

* bench-only fixture of the ripple-reduction loop
* held phases leave its integrator with no dc path, so 100 mohm across each integrating capacitor, over 1000 times
* its impedance at 250 khz, holds vint. the level in series is the integrator's own output common mode over vcmi,
* so the fixture pulls the virtual grounds to vcmi, and noisy=0 keeps it out of the result while gm4 keeps its noise.
elevel_p level_p xdut.xrrl.in_p xdut.xrrl.xint.cm xdut.vcmi 1
rlevel_p level_p xdut.xrrl.int_n 100meg noisy=0
elevel_n level_n xdut.xrrl.in_n xdut.xrrl.xint.cm xdut.vcmi 1
rlevel_n level_n xdut.xrrl.int_p 100meg noisy=0

.control
option sparse
op
let out_v = abs(v(outp) - v(outn))
let vg_p_mv = 1000 * abs(v(xdut.vg_p) - v(xdut.vcmi))
let vg_n_mv = 1000 * abs(v(xdut.vg_n) - v(xdut.vcmi))
echo "op_out_v = $&out_v"
echo "op_vg_mv = $&vg_p_mv"
echo "op_vg_mv = $&vg_n_mv"
let rrl_level = v(xdut.xrrl.xint.cm) - v(xdut.vcmi)
echo "op_rrl_level_v = $&rrl_level"

noise v(outp, outn) vin lin 3 249k 251k 1
setplot noise1
let vn = 1e9 * inoise_spectrum[1]
echo "vn_nv = $&vn"

* input-referred contributions at 250 khz
* devices of the drawn cells (pair, choppers) lose their names after extraction, so they are left in the remainder
let gain = onoise_spectrum[1] / inoise_spectrum[1]
let loads = 0
let loads = loads + onoise.m.xdut.xota.xload_p1.msky130_fd_pr__nfet_01v8[1]^2
let loads = loads + onoise.m.xdut.xota.xload_p2.msky130_fd_pr__nfet_01v8[1]^2
let loads = loads + onoise.m.xdut.xota.xload_n1.msky130_fd_pr__nfet_01v8[1]^2
let loads = loads + onoise.m.xdut.xota.xload_n2.msky130_fd_pr__nfet_01v8[1]^2
let tail = 0
let tail = tail + onoise.m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xtail2.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xtail3.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xtail4.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xcas1.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xcas2.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xcas3.msky130_fd_pr__pfet_01v8[1]^2
let tail = tail + onoise.m.xdut.xota.xcas4.msky130_fd_pr__pfet_01v8[1]^2
let lines = 0
let lines = lines + onoise_rline_p[1]^2
let lines = lines + onoise_rline_n[1]^2
let sense = 0
let sense = sense + onoise_r.xdut.xota.xrsense_p.rbody[1]^2
let sense = sense + onoise_r.xdut.xota.xrsense_p.rhead[1]^2
let sense = sense + onoise_r.xdut.xota.xrsense_n.rbody[1]^2
let sense = sense + onoise_r.xdut.xota.xrsense_n.rhead[1]^2
let rest = inoise_spectrum[1]^2 - (loads + tail + lines + sense) / gain^2
let part = 1e9 * sqrt(loads) / gain
echo "vn_loads_nv = $&part"
let part = 1e9 * sqrt(tail) / gain
echo "vn_tail_nv = $&part"
let part = 1e9 * sqrt(lines) / gain
echo "vn_lines_nv = $&part"
let part = 1e9 * sqrt(sense) / gain
echo "vn_sense_nv = $&part"
let part = 1e9 * sqrt(rest)
echo "vn_pair_rest_nv = $&part"

.endc
.end
