meiro-chop ripple-reduction loop, correction range of the integrator and injector

* the integrator's inputs are pulled apart far enough to drive vint to the ends of its swing, and the
* injector's drains are held at the first stage's output level

.param dlevel={vdd/3}

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vcmi ipr vtail vtcas vbn vdd 0 bias

* slow mode, phases held
vclear rrl_clear 0 0
vfast rrl_fast 0 0

* virtual grounds moved apart from vcmi
ein_p in_p vcmi vdiff 0 0.5
ein_n in_n vcmi vdiff 0 -0.5
vdiff vdiff 0 0

xint in_p in_n int_p int_n rrl_clear rrl_fast vcmi ipr vtail vdd 0 rrl_integrator
xinj int_p int_n d_p d_n 0 rrl_injector

* first-stage outputs
vd_p dlevel_p d_p 0
vd_n dlevel_n d_n 0
vlevel_p dlevel_p 0 {dlevel}
vlevel_n dlevel_n 0 {dlevel}

.control
dc vdiff -60m 60m 1m
let correction = (i(vd_n) - i(vd_p)) / 2
let vint = v(int_p) - v(int_n)
let top = 1e6 * correction[length(correction) - 1]
let bottom = -1e6 * correction[0]
echo "range_ua = $&top"
echo "range_ua = $&bottom"
let middle = floor(length(vint) / 2)
let gm = deriv(correction) / deriv(vint)
let gm4 = 1e6 * gm[middle]
echo "gm4_us = $&gm4"
let gain = deriv(vint) / deriv(vdiff)
let a3 = abs(gain[middle])
echo "a3 = $&a3"
let swing = vint[length(vint) - 1] - vint[0]
echo "vint_swing_v = $&swing"
.endc
.end
