vg node equilibrium and path resistance, reset switches open

.param headroom=0.4

vdd vdd 0 {vdd}

* vcmi from a replica of the input pair, tail and cascode vdsat plus margin below vdd
vtop top 0 {vdd-headroom}
xreplica vrep vrep vrep vrep top input_pair
ireplica vrep 0 40u
evcmi vcmi 0 vrep 0 1

* pseudo-resistor bias current
ipr vdd ipr 100n

vsettle settle 0 0

* input pair as the load on vg
itail vdd cs 40u
vdrain drain 0 0.3
xpair vg_p vg_n drain drain cs input_pair

xbias vg_p vg_n vcmi ipr settle vdd 0 input_bias

* test currents into vg
itest_p 0 vg_p 0
itest_n 0 vg_n 0

.control
op
set rest = $curplot
let diff = abs(v(vg_p) - v(vg_n)) * 1000
echo "vg_diff_mv = $&diff"

alter itest_p dc = 1p
alter itest_n dc = 1p
op
let rp = (v(vg_p) - {$rest}.v(vg_p)) / 1p / 1e9
let rn = (v(vg_n) - {$rest}.v(vg_n)) / 1p / 1e9
echo "r_path_gohm = $&rp"
echo "r_path_gohm = $&rn"
.endc

.end
