meiro-chop model: ripple-reduction loop's integrator and injector, and its capacitors

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vcmi ipr vtail vtcas vbn vdd 0 bias

* slow mode, phases held, virtual grounds moved apart from vcmi
vclear rrl_clear 0 0
vfast rrl_fast 0 0
ein_p in_p vcmi vdiff 0 0.5
ein_n in_n vcmi vdiff 0 -0.5
vdiff vdiff 0 0
xint in_p in_n int_p int_n rrl_clear rrl_fast vcmi ipr vtail vdd 0 rrl_integrator
xinj int_p int_n d_p d_n 0 rrl_injector
vd_p level d_p 0
vd_n level d_n 0
vlevel level 0 {vdd/3}

* the three capacitors, each from an ac source
vsense sense 0 dc 0 ac 1
xsense sense 0 sky130_fd_pr__cap_mim_m3_1 w={sense_w} l={sense_l}
vfastc fastc 0 dc 0 ac 1
xfastc fastc 0 sky130_fd_pr__cap_mim_m3_1 w={fast_w} l={fast_l}
vslowc slowc 0 dc 0 ac 1
xslowc slowc 0 sky130_fd_pr__cap_mim_m3_1 w={slow_w} l={slow_l}

.control
option sparse
dc vdiff -4m 4m 0.05m
let correction = (i(vd_n) - i(vd_p)) / 2
let vint = v(int_p) - v(int_n)
let middle = floor(length(vint) / 2)
let gm = deriv(correction) / deriv(vint)
let gain = deriv(vint) / deriv(vdiff)
let zero = vdiff[0]
let k = 0
while k < length(vint) - 1
  if vint[k] * vint[k + 1] <= 0
    let zero = vdiff[k] - vint[k] * (vdiff[k + 1] - vdiff[k]) / (vint[k + 1] - vint[k])
  end
  let k = k + 1
end
let gm4 = gm[middle]
let a3 = abs(gain[middle])
echo "rrl_gm4_s = $&gm4"
echo "rrl_a3 = $&a3"
echo "rrl_vos3_v = $&zero"
ac lin 1 250k 250k
let cs = abs(imag(i(vsense))) / (2 * pi * 250k)
let cf = abs(imag(i(vfastc))) / (2 * pi * 250k)
let cl = abs(imag(i(vslowc))) / (2 * pi * 250k)
echo "rrl_sense_f = $&cs"
echo "rrl_fast_f = $&cf"
echo "rrl_slow_f = $&cl"
.endc
.end
