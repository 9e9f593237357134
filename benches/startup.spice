meiro-chop start-up from a supply ramp with 20 mV across the shunt

.include benches/environment.spice
.include benches/clock.spice
.include circuits/meiro_chop.spice

* supply ramps over 10 us, reset released 5 us after it
.param vcm=0.9 vin=20m tramp=10u trelease=15.03u tend=160u ioffset=0

* supplies and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vidd vdd vdd_ip 0
vref vref 0 {vdd/2}
iref vdd ibias 10u

* core rail, shunt and a tap voltage held from the start
vrail rail 0 {vcm}
vset tap_set 0 {vin}
xload tap_set load 0 shunt_load
xshunt rail load inp inn tap_p tap_n 0 shunt_taps

* 16 mhz clock, reset and divider
xclk clk bench_clock
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
xclock clk rst_n ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd 0 clock_source

xdut inp inn outp outn ibias ph1 ph2 settle rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd_ip 0 meiro_chop

* bench-only offset fixture
* nominal devices have no offset for the ripple-reduction loop to remove, so its convergence is read with
* a known current between the first stage's outputs (0 a unless a row sets it)
ioffset xdut.d_p xdut.d_n {ioffset}

* adc sampling inputs, one track window in each phase from chop_clock
xadc_p outp track vref vdd 0 adc_input
xadc_n outn track vref vdd 0 adc_input

.tran 5n {tend} 0 10n

.control
save v(tap_p) v(tap_n) v(outp) v(outn) v(ph1) v(settle) v(track) v(rrl_fast) v(vdd) v(xdut.vg_p) v(xdut.vg_n) i(vidd)
run
set wr_singlescale
set wr_vecnames
let vtap = v(tap_p) - v(tap_n)
let vout = v(outp) - v(outn)
let idd = i(vidd)
let vgdiff = v(xdut.vg_p) - v(xdut.vg_n)
let vsup = v(vdd)
let fast = v(rrl_fast)
wrdata startup.dat vtap vout ph1 settle track idd vgdiff vsup fast
.endc
.end
