meiro-chop model: input pair and ota with the phases held

* the model's first-stage block: .noise referred to the gate, the ota's open-loop gain and its operating point.
* vin sits right at the p gate, so no capacitive attenuation is in these figures.

* supplies, reference and held phases
vdd vdd 0 {vdd}
iref vdd ibias 10u
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vsettle settle 0 0

xvg g_p g_n vcmi ipr settle vdd 0 input_bias
xpair g_p g_n d_p d_n cs input_pair
xota d_p d_n cs outp outn ph1 ph2 vtail vtcas vcmfb vdd 0 ota
xcmfb outp outn vcmfb vbn vdd 0 cmfb
xbias ibias vcmi ipr vtail vtcas vbn vdd 0 bias

* output loads, the adc's 1 pf sampling capacitors
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input at the p gate
vin g_p hold_p dc 0 ac 1

* bench-only dc fixture
* the p gate returns to vcmi + (outn - outp)/2 and the n gate to vcmi + (outp - outn)/2, through 1 gohm and 1 uf.
* the fixture takes no common mode from the outputs, which would close a positive loop through the gates.
* gains are read as the ota's own output over its own input, and noise is referred to vin in series
* with the gate, so neither figure depends on this loop.
efix_p fix_p vcmi outn outp 0.5
rfix_p fix_p hold_p 1g noisy=0
cfix_p hold_p vcmi 1u
efix_n fix_n vcmi outp outn 0.5
rfix_n fix_n g_n 1g noisy=0
cfix_n g_n vcmi 1u

* miller capacitor of the ota, repeated from the netlist to read its value
vmiller miller 0 dc 0 ac 1
xmiller miller 0 sky130_fd_pr__cap_mim_m3_1 w={miller_w} l={miller_l}

.control
option sparse
set filetype=ascii
op
let vos_raw = v(g_p) - v(g_n)
let out_v = v(outp) - v(outn)
let d_v = v(d_p)
let vcmi_v = v(vcmi)
echo "stage_vos_raw_v = $&vos_raw"
echo "stage_out_v = $&out_v"
echo "stage_d_v = $&d_v"
echo "stage_vcmi_v = $&vcmi_v"
*@pair_probes

* noise at 250 khz and over the record's span
noise v(outp, outn) vin lin 3 249k 251k 1
setplot noise1
write stage_spot.raw
noise v(outp, outn) vin dec 10 1 10meg 1
setplot noise3
write stage_sweep.raw

* open-loop gain, its own output over its own input
ac lin 1 1 1
let ota = mag((v(outp) - v(outn)) / (v(g_p) - v(g_n)))
echo "stage_ota_gain = $&ota"
ac dec 20 1k 1g
let ota = mag((v(outp) - v(outn)) / (v(g_p) - v(g_n)))
meas ac stage_ugf_hz when ota=1 fall=last

* miller capacitance
ac lin 1 250k 250k
let miller_f = abs(imag(i(vmiller))) / (2 * pi * 250k)
echo "stage_miller_f = $&miller_f"
.endc
.end
