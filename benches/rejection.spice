meiro-chop supply and core rail rejection, small sines on the ip's supply and on the rail at 0.9 V

.include benches/environment.spice
.include benches/clock.spice
.include circuits/meiro_chop.spice

* 3 and 2 cycles in 16 chopping periods (46.9 and 31.3 khz), coherent with the period averages
* the rail sine stays far below the 50 mv rail move after which rst_n must be pulsed
.param vcm=0.9 supply_peak=20m rail_peak=10m fsupply={3 / (16 * 4u)} frail={2 / (16 * 4u)} tend=92u

* supplies and reference
* the sine sits in series with the ip's own pin, so the clock buffers and the adc inputs stay on the steady supply
vdd vdd 0 {vdd}
vidd vdd vdd_ip sin(0 {supply_peak} {fsupply})
vref vref 0 {vdd/2}
iref vdd ibias 10u

* core rail and shunt, no load current
vrail rail 0 sin({vcm} {rail_peak} {frail})
xshunt rail load inp inn tap_p tap_n 0 shunt_taps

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
save v(tap_p) v(tap_n) v(outp) v(outn) v(ph1) v(settle) v(track) v(vdd_ip) v(rail) i(vidd)
run
set wr_singlescale
set wr_vecnames
let vtap = v(tap_p) - v(tap_n)
let vout = v(outp) - v(outn)
let idd = i(vidd)
let vsup = v(vdd_ip)
let vrail = v(rail)
wrdata rejection.dat vtap vout ph1 settle track idd vsup vrail
.endc
.end
