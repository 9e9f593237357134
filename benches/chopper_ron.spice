chopper on-resistance of one conducting gate at 0.6, 0.9 and 1.2 V

vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

* one cell a level, ph1 gate a-ya under test
vlow low 0 0.6
vmid mid 0 0.9
vhigh high 0 1.2
xlow low low ya_low yb_low ph1 ph2 vdd 0 chopper
xmid mid mid ya_mid yb_mid ph1 ph2 vdd 0 chopper
xhigh high high ya_high yb_high ph1 ph2 vdd 0 chopper

* 1 uA test current
ilow ya_low 0 1u
imid ya_mid 0 1u
ihigh ya_high 0 1u

.control
op
let ron_low = (v(low) - v(ya_low)) / 1u
let ron_mid = (v(mid) - v(ya_mid)) / 1u
let ron_high = (v(high) - v(ya_high)) / 1u
echo "ron_ohm = $&ron_low"
echo "ron_ohm = $&ron_mid"
echo "ron_ohm = $&ron_high"
.endc

.end
