input pair offset with its drains held at the first-stage load level

vdd vdd 0 {vdd}

* tail current and gates at the common mode that vcmi sets
itail vdd cs 40u
vcm gate_n 0 0.15
vdiff gate_p gate_n dc 0
vdrain_p d_p 0 0.5
vdrain_n d_n 0 0.5

xpair gate_p gate_n d_p d_n cs input_pair

.control
dc vdiff -20m 20m 0.1m
let imbalance = i(vdrain_p) - i(vdrain_n)
meas dc vos when imbalance=0
let vos_mv = 1000 * vos
echo "vos_mv = $&vos_mv"
.endc

.end
