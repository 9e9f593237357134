meiro-chop rail moved from 0.6 to 1.2 V after reset, reset again, then the 20 mV step

.include benches/environment.spice
.include benches/clock.spice
.include circuits/meiro_chop.spice

* the rail moves at 20 us and rst_n is pulsed at 30 us, as the user must after a rail change
.param vlow=0.6 vhigh=1.2 tmove=20u treset=30u vstep=20m tstep=84.2u tend=116u

* supplies and reference
vdd vdd 0 {vdd}
vidd vdd vdd_ip 0
vref vref 0 {vdd/2}
iref vdd ibias 10u

* core rail, shunt and the load that sets the tap voltage
vrail rail 0 pwl(0 {vlow} {tmove} {vlow} {tmove+2u} {vhigh})
vset tap_set 0 pwl(0 0 {tstep} 0 {tstep+100n} {vstep})
xload tap_set load 0 shunt_load
xshunt rail load inp inn tap_p tap_n 0 shunt_taps

* 16 mhz clock, reset and divider
xclk clk bench_clock
vrst rst_n 0 pwl(0 0 1.03u 0 1.031u {vdd} {treset} {vdd} {treset+1n} 0 {treset+1u} 0 {treset+1u+1n} {vdd})
xclock clk rst_n ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd 0 clock_source

xdut inp inn outp outn ibias ph1 ph2 settle rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2 vdd_ip 0 meiro_chop

* adc sampling inputs, one track window in each phase from chop_clock
xadc_p outp track vref vdd 0 adc_input
xadc_n outn track vref vdd 0 adc_input

.options reltol=1e-4
.tran 5n {tend} 0 10n

.control
save v(tap_p) v(tap_n) v(tap_set) v(outp) v(outn) v(ph1) v(settle) v(track) i(vidd) i(v.xshunt.vsense_p) i(v.xshunt.vsense_n)
save @m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xota.xcas1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xcas1.msky130_fd_pr__pfet_01v8[vdsat]
save v(xdut.cs) v(xdut.d_p) v(xdut.d_n) @m.xdut.xbias.xrep_pair1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xota.xload_p1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xload_p1.msky130_fd_pr__nfet_01v8[vdsat]
run

set wr_singlescale
set wr_vecnames
let vtap = v(tap_p) - v(tap_n)
let vset = v(tap_set)
let vout = v(outp) - v(outn)
let idd = i(vidd)
let iin_p = i(v.xshunt.vsense_p)
let iin_n = i(v.xshunt.vsense_n)

* first-stage margins, vds beyond vdsat, and the tail current of four units
let itail = 4 * abs(@m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[id])
let margin_tail = abs(@m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cascode = abs(@m.xdut.xota.xcas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xcas1.msky130_fd_pr__pfet_01v8[vdsat])
* the pair is drawn and its devices lose their names after extraction, so its vdsat is read from the
* bias replica, which runs at the same current density
let pair_vdsat = abs(@m.xdut.xbias.xrep_pair1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pair_p = v(xdut.cs) - v(xdut.d_p) - pair_vdsat
let margin_pair_n = v(xdut.cs) - v(xdut.d_n) - pair_vdsat
let margin_load = abs(@m.xdut.xota.xload_p1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xload_p1.msky130_fd_pr__nfet_01v8[vdsat])
wrdata step.dat vtap vout ph1 settle track idd vset iin_p iin_n itail margin_tail margin_cascode margin_pair_p margin_pair_n margin_load
.endc
.end
