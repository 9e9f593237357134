meiro-chop residual offset with 200 Ohm on the inp sense line and 1 kOhm on the inn line, closed by a 20 mV step

.include benches/environment.spice
.include benches/clock.spice
.include circuits/meiro_chop.spice

* inputs shorted through the idle shunt until the closing step
.param vcm=0.9 vstep=20m tstep=54.2u tend=78u

* supplies and reference
vdd vdd 0 {vdd}
vidd vdd vdd_ip 0
vref vref 0 {vdd/2}
iref vdd ibias 10u

* core rail, shunt with unequal sense lines, and the load that sets the tap voltage
vrail rail 0 {vcm}
vset tap_set 0 pwl(0 0 {tstep} 0 {tstep+100n} {vstep})
xload tap_set load 0 shunt_load
xshunt rail load inp inn tap_p tap_n 0 shunt_taps line_n=7750

* 16 mhz clock, reset and divider
xclk clk bench_clock
vrst rst_n 0 pwl(0 0 1.03u 0 1.031u {vdd})
xclock clk rst_n ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd 0 clock_source

xdut inp inn outp outn ibias ph1 ph2 settle rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd_ip 0 meiro_chop

* adc sampling inputs, one track window in each phase from chop_clock
xadc_p outp track vref vdd 0 adc_input
xadc_n outn track vref vdd 0 adc_input

.options reltol=1e-4
.tran 5n {tend} 0 10n

.control
save v(tap_p) v(tap_n) v(outp) v(outn) v(ph1) v(ph2) v(settle) v(track) i(vidd)
run
set wr_singlescale
set wr_vecnames
let vtap = v(tap_p) - v(tap_n)
let vout = v(outp) - v(outn)
let idd = i(vidd)
wrdata offset_lines.dat vtap vout ph1 ph2 settle track idd
.endc
.end
