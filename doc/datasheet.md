# meiro-chop datasheet

meiro-chop is a chopper-stabilized, capacitively coupled instrumentation amplifier on SKY130 for on-die power telemetry. It is placed next to a processor's core rail, senses the millivolt drop across a metal shunt in that rail at 0.6 to 1.2 V through a pair of Kelvin taps, and drives the sampling input of an ADC with a gain of 20. The residual input offset is held within 50 uV without trim.

The input chopper turns the tap voltage into a 250 kHz square wave across the input capacitors Cin, which the first stage of the OTA amplifies. The output chopper between the two stages returns the signal to baseband, where the Miller second stage integrates it, so the OTA's own offset and flicker noise are moved to 250 kHz. A ripple-reduction loop senses the triangle that the first stage's offset leaves at the output, demodulates it and feeds a correcting current back into the first stage's outputs, so single ADC samples sit close to the period average as well. The feedback chopper modulates the output again before the feedback capacitors Cfb, so the charges of Cin and Cfb cancel at the virtual grounds in both phases and the gain is Cin/Cfb = 20. The chopper clock chop_clock divides a 16 MHz clock by 64 and also tells the ADC when to sample.

## Block diagram

```
 rail ── shunt ──┬── sense line ── inp ─┐                 ┌──── feedback chopper (crossed) ◄───┐
                 └── sense line ── inn ─┤                 │                                     │
                                        ▼                 ▼ Cfb 0.5 pF                          │
                     input chopper (straight) ──► Cin 10 pF ──► vg_p/vg_n ──► input_pair ──► ota ──► outp/outn ──► ADC
                                                                   ▲                         ▲  ▲
                                                input_bias (pseudo-resistors, reset)      cmfb  bias ◄── ibias 10 uA
 clk 16 MHz ──► chop_clock ──► ph1, ph2, settle ──► feedback chopper, output chopper, reset switches
                          ├──► input_ph1, input_ph2, input_join ──► input chopper, plate_join
                          ├──► rrl_clear, rrl_fast, demod_ph1, demod_ph2 ──► ripple_loop
                          └──► track ──► ADC track and hold

 outp/outn ──► Csense ──► demodulator (ph1, ph2) ──► integrator (Cint) ──► injector ──► first-stage outputs d_p/d_n
```

The transfer is outp − outn = +20 (inp − inn). The inp pin is the rail-side tap, so a load current gives a positive output.

| Cell | Contents |
|---|---|
| chopper | four LVT transmission gates with local inverters, one cell for the input and one for the feedback chopper (drawn) |
| cap_array | Cin of 20 and Cfb of 1 cap_mim_m3_1 units of 0.5 pF on each side, common centroid with a dummy ring (drawn) |
| input_pair | PMOS pair of eight 50 um by 1 um fingers in its own n-well, common centroid with dummies (drawn) |
| input_bias | NMOS pseudo-resistors from each virtual ground to vcmi, and the reset switches |
| ota | cascoded PMOS tail, first stage with NMOS loads, output chopper with a dead-time clamp of the first stage's outputs, second stage with Miller compensation |
| plate_join | transmission gate that joins the two Cin input plates while the input chopper is open |
| ripple_loop | ripple-reduction loop, a level of instances only: rrl_sense, rrl_demod and the two blocks below |
| rrl_sense | sense capacitors from the outputs |
| rrl_demod | demodulator in phase with the output chopper, with its gate level and the join of the sense plates in the dead clock |
| rrl_integrator | fully differential integrator with fast and slow integrating capacitors and its clear |
| rrl_injector | degenerated NMOS pair that sinks the correcting current from the first stage's outputs |
| cmfb | continuous-time common-mode feedback that holds each output at vdd/2 |
| bias | mirror from ibias, tail and cascode bias, and vcmi from a replica of the pair |
| chop_clock | divide-by-64 counter with one clock of dead time, the settle sequence and the ADC track window (SystemVerilog) |

## Pins

| meiro_chop pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply |
| vss | supply | 0 V | ground |
| inp, inn | input | 0.6 to 1.2 V common mode, ±40 mV differential | Kelvin taps of the shunt, inp on the rail side |
| outp, outn | output | vdd/2 common mode, ±0.8 V differential at full scale, ±0.9 V at the ADC's hold instant | ADC sampling input |
| ibias | input | 10 uA into the pin | reference current |
| ph1, ph2 | input | vdd logic | chopping phases from chop_clock |
| settle | input | vdd logic | reset of the virtual grounds from chop_clock |
| rrl_clear | input | vdd logic | clear of the ripple-reduction loop's integrator, from chop_clock |
| rrl_fast | input | vdd logic | fast window of the ripple-reduction loop, from chop_clock |
| input_ph1, input_ph2 | input | vdd logic | input chopper's phases from chop_clock |
| input_join | input | vdd logic | join of the input plates from chop_clock |
| demod_ph1, demod_ph2 | input | vdd logic | demodulator's phases from chop_clock |

| chop_clock pin | Direction | Use |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| ph1 | output | high for counts 1 to 31 of every 64 while chopping, high in settle |
| ph2 | output | high for counts 33 to 63 while chopping, high in settle |
| settle | output | high in reset and for the first 64 clocks after rst_n is released |
| track | output | ADC track window, high for counts 23 to 30 and 55 to 62 while chopping, low in reset and settle |
| rrl_clear | output | high in reset and until the first settle sequence after rst_n ends |
| rrl_fast | output | high in reset and for the first 6 chopping periods after settle falls, then low until the next reset |
| input_ph1, input_ph2 | output | as ph1 and ph2, but both low from the dead clock after settle falls until rrl_fast has fallen |
| input_join | output | high from the first ph1 after settle falls until rrl_fast falls, one clock apart from the input phases on either side |
| demod_ph1, demod_ph2 | output | as ph1 and ph2, but both low for the two chopping periods after rrl_fast falls |

The ripple-reduction loop's integrator is cleared only while rrl_clear is high, which follows rst_n alone. It integrates fast while rrl_fast is high, so the loop converges within the first 6 chopping periods after reset, and much slower afterwards, so that a signal step leaves it almost undisturbed. Every assertion of rst_n clears it and opens the fast window again.

The input chopper is open while rrl_fast is high, with both of its phases low, and plate_join joins the two Cin input plates, so the loop converges on the amplifier's own offset whatever the taps carry, and the output reads zero. A signal that moves during the fast window would otherwise reach the integrator as the curvature of the sense current and stay frozen in it when rrl_fast falls. The taps drive no current while the plates are joined, because the input chopper is open, and input_join is one clock apart from the input phases on either side. The input chopper closes 24.1 us after settle falls and the output steps to the input. The demodulator stays in its dead state for the two periods after that, with the sense plates joined, so that the loop does not take the step's sense charge for an offset. The samples of the first 10 chopping periods after settle falls (40 us) must be discarded.

While settle is high, both phases are high. The choppers then join their pairs of nodes and the reset switches hold the virtual grounds at vcmi, so every capacitor starts with no differential charge when the loop closes. Settle falls first, both phases stay high for one more clock, both are then low for one clock, and ph1 rises on the next clock. The chopper phases reach the amplifier through sky130_fd_sc_hd__buf_2 cells in every testbench, which stand for the output cells of the routed divider. The characteristics hold with every output of chop_clock reaching the amplifier's pins together. input_ph1 and input_ph2 arriving later than ph1 and ph2 lower the gain, so the lines are routed with matched delays.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Junction temperature | 0 to 105 C |
| Core rail at the taps (input common mode) | 0.6 to 1.2 V |
| Differential input at the taps, full scale | ±40 mV |
| Signal band | 0 to 40 kHz |
| Clock clk | 16 MHz, which sets chopping at 250 kHz (4 us a period) |
| Reference current into ibias | 10 uA |
| Sense lines, as characterized | 200 Ohm and 0.5 pF each, equal |
| ADC load, as characterized | 1 pF sampling capacitor on each output through a transmission gate, returned to vdd/2 between tracks |

The figures below hold at the four corners of the specification, which are locked:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ss_hot | ss | 1.62 V | 105 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |

## Electrical characteristics

The figures in this section come from transistor-level simulations of the whole amplifier in ngspice, driven through a 1 mOhm metal4 shunt and the sense lines above, loaded by the ADC input above, and clocked by chop_clock in cosimulation. The chopper, input_pair and cap_array are simulated from the netlists that Magic extracts from their drawn cells, and input_bias, ota, cmfb and bias from their schematics. Rows with samples hold 8 mismatch samples of fixed seeds at each corner. The gain is the change of the period-averaged output over the change of the period-averaged tap voltage, so it leaves out the shunt. Every input voltage named here is the voltage at the taps: the testbenches set the load current at each corner so that the taps see it (a 20 mV step reads 20.000 mV at the taps at every corner), since the kit's metal4 shunt reads 1.0001 mOhm at tt, 1.0452 at ss_cold, 1.4547 at ss_hot and 1.0702 at ff_hot. The input noise is an estimate of the chopped floor from `.noise` at 250 kHz with the choppers held in one phase, because ngspice has no periodic noise analysis and its devices are silent in transient.

The dynamic range, the model's agreement with the transistor noise estimate and the model's noise floor come from the model, which sums the contributions of the blocks' own simulations at each corner (the README's Model section). Its noise figures are estimates too. The rows of chop_clock come from its Icarus testbench and reset test and from its routed flow, on which no analog corner bears, so they are listed under tt.

<!-- characteristics begin -->
This section is generated by doc/characteristics.py from spec/values.csv of `signoff run signoff/meiro_chop.toml` in the CI run on 409f7fb. Edit the script or rerun it, not the tables.

Least and greatest are taken over every value of a row at a corner (every sample and common mode where the row has them). Worst is the value nearest the limit, and names its sample where the row holds 8 fixed-seed mismatch samples.

| Parameter | Corner | Least | Greatest | Worst | Limit | Unit |
|---|---|---|---|---|---|---|
| Period-averaged gain of the 20 mV step, typical corner, nominal devices (main function) (`function_tt`) | tt | 19.932 | 19.932 | 19.932 | 19.6 to 20.4 | V/V |
| Period-averaged gain of the 20 mV step at every corner, nominal devices (main function) (`function`) | tt | 19.932 | 19.932 | 19.932 | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.875 | 19.875 | 19.875 | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.839 | 19.839 | 19.839 | 19.6 to 20.4 | V/V |
|  | ff_hot | 19.948 | 19.948 | 19.948 | 19.6 to 20.4 | V/V |
| Residual input offset, inputs shorted, no trim, 0.6 to 1.2 V common mode (extracted, every corner, mismatch) (`offset`) | tt | 0.27425 | 5.2606 | 5.2606 (sample 6) | at most 50 | uV |
|  | ss_cold | 0.11361 | 6.6017 | 6.6017 (sample 6) | at most 50 | uV |
|  | ss_hot | 0.53648 | 7.24 | 7.24 (sample 6) | at most 50 | uV |
|  | ff_hot | 0.20518 | 5.5804 | 5.5804 (sample 6) | at most 50 | uV |
| Gain, 20 V/V within 2% (extracted, every corner, mismatch) (`gain`) | tt | 19.921 | 19.934 | 19.921 (sample 7) | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.836 | 19.898 | 19.836 (sample 1) | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.817 | 19.863 | 19.817 (sample 1) | 19.6 to 20.4 | V/V |
|  | ff_hot | 19.94 | 19.949 | 19.94 (sample 7) | 19.6 to 20.4 | V/V |
| Input noise at 250 kHz from .noise with the choppers held, an estimate of the chopped floor (schematic, every corner, mismatch) (`noise`) | tt | 15.87 | 16.179 | 16.179 (sample 2) | at most 30 | nV/rtHz |
|  | ss_cold | 15.195 | 15.486 | 15.486 (sample 7) | at most 30 | nV/rtHz |
|  | ss_hot | 19.638 | 19.981 | 19.981 (sample 7) | at most 30 | nV/rtHz |
|  | ff_hot | 19.178 | 19.528 | 19.528 (sample 7) | at most 30 | nV/rtHz |
| DC CMRR: offset change between separate runs at 0.6 and 1.2 V common mode, 80 dB (extracted, every corner, mismatch) (`cmrr`) | tt | 0.01344 | 0.26827 | 0.26827 (sample 7) | at most 60 | uV |
|  | ss_cold | 0.05565 | 3.06 | 3.06 (sample 6) | at most 60 | uV |
|  | ss_hot | 0.032438 | 0.66746 | 0.66746 (sample 3) | at most 60 | uV |
|  | ff_hot | 0.017079 | 0.11834 | 0.11834 (sample 7) | at most 60 | uV |
| Period-averaged settling of the 20 mV step to 1% (schematic, every corner, mismatch) (`settling`) | tt | 3.0023 | 3.0024 | 3.0024 (sample 6) | at most 20 | us |
|  | ss_cold | 3.0024 | 3.0027 | 3.0027 (sample 6) | at most 20 | us |
|  | ss_hot | 7.0023 | 7.0026 | 7.0026 (sample 1) | at most 20 | us |
|  | ff_hot | 3.0022 | 3.0024 | 3.0024 (sample 8) | at most 20 | us |
| Supply current, averaged over whole chopping periods (schematic, typical) (`supply_current`) | tt | 186.93 | 186.93 | 186.93 | at most 450 | uA |
| Dynamic range, 40 mV peak differential sine over integrated noise in 40 kHz (model, every corner) (`dynamic_range`) | tt | 79.229 | 79.229 | 79.229 | at least 66 | dB |
|  | ss_cold | 79.575 | 79.575 | 79.575 | at least 66 | dB |
|  | ss_hot | 77.389 | 77.389 | 77.389 | at least 66 | dB |
|  | ff_hot | 77.651 | 77.651 | 77.651 | at least 66 | dB |
| Output chopping ripple, peak to peak, nominal devices (schematic, typical; stretch) (`ripple`) | tt | 0.083263 | 0.083263 | 0.083263 | at most 20 | mV |
| Residual input offset at most 10 uV (extracted, every corner, mismatch; stretch) (`offset_10uv`) | tt | 0.27425 | 5.2606 | 5.2606 (sample 6) | at most 10 | uV |
|  | ss_cold | 0.11361 | 6.6017 | 6.6017 (sample 6) | at most 10 | uV |
|  | ss_hot | 0.53648 | 7.24 | 7.24 (sample 6) | at most 10 | uV |
|  | ff_hot | 0.20518 | 5.5804 | 5.5804 (sample 6) | at most 10 | uV |
| Phase margin of the differential loop, choppers held in each phase, ADC load tracking (schematic, every corner, mismatch) (`phase_margin_diff`) | tt | 89.726 | 89.811 | 89.726 (sample 2) | at least 60 | deg |
|  | ss_cold | 90.754 | 90.853 | 90.754 (sample 2) | at least 60 | deg |
|  | ss_hot | 90.048 | 90.112 | 90.048 (sample 2) | at least 60 | deg |
|  | ff_hot | 88.608 | 88.653 | 88.608 (sample 7) | at least 60 | deg |
| Phase margin of the CMFB loop, choppers held in each phase (schematic, every corner, mismatch) (`phase_margin_cm`) | tt | 91.885 | 92.766 | 91.885 (sample 7) | at least 45 | deg |
|  | ss_cold | 93.046 | 93.588 | 93.046 (sample 7) | at least 45 | deg |
|  | ss_hot | 94.35 | 95.011 | 94.35 (sample 7) | at least 45 | deg |
|  | ff_hot | 91.289 | 92.112 | 91.289 (sample 7) | at least 45 | deg |
| Start-up: supply ramp to period-averaged output within 1% of its settled value (schematic, every corner) (`startup`) | tt | 37.262 | 37.262 | 37.262 | at most 100 | us |
|  | ss_cold | 37.263 | 37.263 | 37.263 | at most 100 | us |
|  | ss_hot | 37.263 | 37.263 | 37.263 | at most 100 | us |
|  | ff_hot | 37.262 | 37.262 | 37.262 | at most 100 | us |
| Chopped noise floor of the model against the transistor estimate (model and schematic, typical) (`model_agreement`) | tt | 1.115 | 1.115 | 1.115 | at most 15 | % |
| Self-checking bench of the chopper clock divider: mismatches against its reference model (`logic_failures`) | tt | 0 | 0 | 0 | at most 0 |  |
| Clock cycles compared by the self-checking bench (`logic_checked`) | tt | 4096 | 4096 | 4096 | at least 256 | cycles |
| Unknown or floating outputs after reset in Icarus (`logic_reset_unknowns`) | tt | 0 | 0 | 0 | at most 0 |  |
| Worst setup slack of the routed divider, slow and fast corners, 5% derate (`flow_setup_slack`) | tt | 9.9906 | 9.9906 | 9.9906 | at least 0 | ns |
| Worst hold slack of the routed divider, slow and fast corners, 5% derate (`flow_hold_slack`) | tt | 0.1727 | 0.1727 | 0.1727 | at least 0 | ns |
| Routing DRC and antenna violations of the routed divider (`flow_violations`) | tt | 0 | 0 | 0 | at most 0 |  |

Rows of the project's own configuration in the same run:

| Parameter | Corner | Least | Greatest | Worst | Limit | Unit |
|---|---|---|---|---|---|---|
| Residual input offset, inputs shorted, no trim, 0.9 V common mode, from the two periods 40 us after settle falls, before the step (drawn cells extracted, every corner, mismatch) (`offset_mid`) | tt | 0.31316 | 5.2763 | 5.2763 (sample 6) | at most 50 | uV |
|  | ss_cold | 0.094956 | 6.0407 | 6.0407 (sample 6) | at most 50 | uV |
|  | ss_hot | 0.6441 | 7.2923 | 7.2923 (sample 6) | at most 50 | uV |
|  | ff_hot | 0.20397 | 5.6422 | 5.6422 (sample 6) | at most 50 | uV |
| Gain as the ADC samples it, from the mean of the two track-end samples of each chopping period (drawn cells extracted, every corner, mismatch) (`adc_gain`) | tt | 20.077 | 20.084 | 20.084 (sample 8) | 19.6 to 20.4 | V/V |
|  | ss_cold | 20.051 | 20.067 | 20.067 (sample 6) | 19.6 to 20.4 | V/V |
|  | ss_hot | 20.05 | 20.065 | 20.065 (sample 6) | 19.6 to 20.4 | V/V |
|  | ff_hot | 20.097 | 20.105 | 20.105 (sample 8) | 19.6 to 20.4 | V/V |
| Residual input offset as the ADC samples it, from the mean of the track-end samples, at 0.6 and 1.2 V (drawn cells extracted, every corner, mismatch) (`adc_offset`) | tt | 0.15812 | 5.5853 | 5.5853 (sample 6) | at most 50 | uV |
|  | ss_cold | 0.01236 | 5.8338 | 5.8338 (sample 6) | at most 50 | uV |
|  | ss_hot | 0.12009 | 7.336 | 7.336 (sample 6) | at most 50 | uV |
|  | ff_hot | 0.6047 | 5.7776 | 5.7776 (sample 6) | at most 50 | uV |
| Residual input offset as the ADC samples it, from the mean of the track-end samples, at 0.9 V (drawn cells extracted, every corner, mismatch) (`adc_offset_mid`) | tt | 0.17027 | 5.6183 | 5.6183 (sample 6) | at most 50 | uV |
|  | ss_cold | 0.041907 | 5.7216 | 5.7216 (sample 6) | at most 50 | uV |
|  | ss_hot | 0.14674 | 7.4447 | 7.4447 (sample 6) | at most 50 | uV |
|  | ff_hot | 0.61318 | 5.7891 | 5.7891 (sample 6) | at most 50 | uV |
| Residual input offset with 200 Ohm on one sense line and 1 kOhm on the other, 0.9 V common mode (drawn cells extracted, every corner) (`offset_unequal_lines`) | tt | 0.16125 | 0.16125 | 0.16125 | at most 50 | uV |
|  | ss_cold | 8.1744 | 8.1744 | 8.1744 | at most 50 | uV |
|  | ss_hot | 0.90235 | 0.90235 | 0.90235 | at most 50 | uV |
|  | ff_hot | 2.8884 | 2.8884 | 2.8884 | at most 50 | uV |
| Gain after the core rail moves from 0.6 to 1.2 V and rst_n is pulsed again (drawn cells extracted, every corner) (`rail_move_gain`) | tt | 19.897 | 19.897 | 19.897 | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.941 | 19.941 | 19.941 | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.856 | 19.856 | 19.856 | 19.6 to 20.4 | V/V |
|  | ff_hot | 19.927 | 19.927 | 19.927 | 19.6 to 20.4 | V/V |
| Vds beyond Vdsat of the tail, its cascode, each side of the input pair and the first-stage loads, before the step and in the settled periods after it, away from the chopper edges (drawn cells extracted, every corner, mismatch) (`headroom`) | tt | 99.871 | 531.66 | 99.871 (sample 8) | at least 50 | mV |
|  | ss_cold | 88.254 | 580.05 | 88.254 (sample 3) | at least 50 | mV |
|  | ss_hot | 100.11 | 478.21 | 100.11 (sample 8) | at least 50 | mV |
|  | ff_hot | 93.247 | 609.21 | 93.247 (sample 2) | at least 50 | mV |
| On-resistance of one chopper gate at 0.6, 0.9 and 1.2 V (extracted, every corner) (`chopper_ron`) | tt | 101.73 | 297.68 | 297.68 | at most 1000 | Ohm |
|  | ss_cold | 169.54 | 753.35 | 753.35 | at most 1000 | Ohm |
|  | ss_hot | 209.3 | 525.44 | 525.44 | at most 1000 | Ohm |
|  | ff_hot | 87.635 | 181.96 | 181.96 | at most 1000 | Ohm |
| Output ripple over the two periods before the step, the 200 ns after each track start left out (drawn cells extracted, every corner, mismatch) (`rrl_ripple_before`) | tt | 2.6474 | 4.7663 | 4.7663 (sample 8) | at most 5 | mV |
|  | ss_cold | 3.08 | 6.121 | 6.121 (sample 8) | at most 5 | mV |
|  | ss_hot | 1.8266 | 4.1623 | 4.1623 (sample 8) | at most 5 | mV |
|  | ff_hot | 3.1298 | 5.7256 | 5.7256 (sample 8) | at most 5 | mV |
| Output ripple from 20 us after the step to the end, the chopper edges' spikes and the 200 ns after each track start left out (drawn cells extracted, every corner, mismatch) (`rrl_ripple_after`) | tt | 3.7565 | 7.1377 | 7.1377 (sample 8) | at most 5 | mV |
|  | ss_cold | 4.8782 | 8.5608 | 8.5608 (sample 8) | at most 5 | mV |
|  | ss_hot | 4.4938 | 7.3887 | 7.3887 (sample 8) | at most 5 | mV |
|  | ff_hot | 4.7355 | 8.4399 | 8.4399 (sample 8) | at most 5 | mV |
| Each track-end sample against the mean over its period, two periods before and the last two after the step (drawn cells extracted, every corner, mismatch) (`rrl_sample_error`) | tt | 3.741 | 5.6232 | 5.6232 (sample 8) | at most 5 | mV |
|  | ss_cold | 4.8032 | 7.3104 | 7.3104 (sample 8) | at most 5 | mV |
|  | ss_hot | 4.8266 | 6.7227 | 6.7227 (sample 8) | at most 5 | mV |
|  | ff_hot | 3.9857 | 6.0124 | 6.0124 (sample 8) | at most 5 | mV |
| Mean difference of the ph1 and ph2 track-end samples of a period, the larger in magnitude of the two periods before the step and of the periods from 20 us after it (drawn cells extracted, every corner, mismatch) (`rrl_sample_difference`) | tt | 2.0337 | 4.9849 | 4.9849 (sample 8) | at most 0.5 | mV |
|  | ss_cold | 2.6879 | 6.3822 | 6.3822 (sample 8) | at most 0.5 | mV |
|  | ss_hot | 1.3242 | 4.1499 | 4.1499 (sample 8) | at most 0.5 | mV |
|  | ff_hot | 2.3168 | 5.6608 | 5.6608 (sample 8) | at most 0.5 | mV |
| Correction current of the injector with the integrator driven to each end of its swing (schematic, every corner) (`rrl_range`) | tt | 4.5811 | 4.5811 | 4.5811 | at least 2 | uA |
|  | ss_cold | 3.7267 | 3.7267 | 3.7267 | at least 2 | uA |
|  | ss_hot | 3.3714 | 3.3714 | 3.3714 | at least 2 | uA |
|  | ff_hot | 5.2455 | 5.2455 | 5.2455 | at least 2 | uA |
<!-- characteristics end -->

In the same run the stretch row `offset_10uv` is met at every corner, and the stretch row of the ripple before the step at 1 mVpp is met at none; neither gates anything. Four rows of the ripple-reduction loop are missed, each worst at ss_cold sample 8: the ripple before the step at ss_cold and ff_hot (6.12 mVpp against 5 mVpp), the ripple from 20 us after the step (8.56 mVpp against 5 mVpp), a single sample against its period's mean (7.31 mV against 5 mV) and the difference of the two samples of a period (6.38 mV against 0.5 mV), the last three at every corner. The ripple after the step and the single samples carry the chopper-edge transient of a held output, alike in both phases and in proportion to the output, and the loop's floor under mismatch, which the chopping ripple after the step shows (0.91 to 6.41 mVpp over the 32 runs, README, Ripple-reduction loop). All four stand in signoff/pending with their reasons.

### Crossings

The short testbenches also run with nominal devices at seven crossings of the operating ranges that the locked corners leave out (signoff/crossings.toml): ss at 1.62 V and 105 C with resistors and capacitors low, ff at 1.62 V and 105 C low and high, tt at 1.62 V and 105 C, ss at 1.62 V and 0 C low, ss at 1.98 V and 0 C high, and ff at 1.98 V and 0 C low. The full-scale step of 40 mV runs at ss_hot and at ff, 1.62 V, 105 C, high, and a reversal from +40 to −40 mV at ss_hot and at ff, 1.62 V, 105 C, low. In the CI run on 409f7fb:

| Figure | Limit | Worst over the crossings |
|---|---|---|
| Gain, 20 mV step | 19.6 to 20.4 V/V | 19.86 (ff, 1.62 V, 105 C, high) to 19.97 (ff, 1.98 V, 0 C, low) |
| Gain, 40 mV step | 19.6 to 20.4 V/V | 19.82 (ss_hot), 19.85 (ff, 1.62 V, 105 C, high) |
| Gain, reversal from +40 to −40 mV | 19.6 to 20.4 V/V | 19.82 (ss_hot), 19.90 (ff, 1.62 V, 105 C, low) |
| Headroom, 20 mV step | at least 50 mV | 84.7 mV (ss, 1.62 V, 0 C, low) |
| Headroom, 40 mV step | at least 50 mV | 104.5 mV (ss_hot) |
| Input noise at 250 kHz, estimate | at most 30 nV/rtHz | 20.10 nV/rtHz (ss, 1.62 V, 105 C, low) |
| Phase margin, differential and CMFB loop | at least 60 and 45 deg | 88.62 and 87.14 deg |
| OTA open-loop DC gain | at least 80 dB | 87.09 dB (ff, 1.62 V, 105 C, high) |
| Start-up | at most 100 us | 37.26 us |
| Output ripple from 20 us after the reversal | at most 5 mVpp | 9.74 mVpp (ss_hot) and 7.80 mVpp (ff, 1.62 V, 105 C, low), missed |

The ripple after the reversal is the chopper-edge transient at twice the output of the 20 mV step, added to the chopping ripple, which reads 1.39 and 2.30 mVpp in the same runs.

## Typical curves

![Step response at tt](step_tt.png)

The step response at tt with nominal devices (doc/plot_step.py, from the tt record of the CI run on 11cf230) shows the differential output, its period averages and 20 times the tap voltage around a 20 mV step. The deep downward spikes at the chopper edges are the feedback chopper reconnecting Cfb, in which the output falls most of the way to zero for a few ns. The smaller spikes, to about 0.27 V some 0.6 us before each edge, are the kickback of the ADC's sampling capacitors as track rises. The period averages settle to 1% within the first chopping period after the step (3.0 us in the `settling` row at tt, which counts whole periods).

![Input-referred noise, model](model_noise.png)

The input-referred noise spectrum at tt from the model, with the drawn cells extracted (`make model-records` on 11cf230, doc/plot_model.py). It is an estimate, since ngspice has no periodic noise analysis: the model sums the `.noise` densities of the blocks with the phases held, folds the first stage's noise about the odd harmonics of 250 kHz, and adds the choppers and sense lines. With the phases held the flicker noise of the first stage rises below its corner of about 35 kHz. Chopped, the floor is flat at about 15.5 nV/rtHz from 10 Hz to 100 kHz and rises to 17.5 nV/rtHz at 1 Hz, where the flicker noise of the stages after the output chopper, which chopping does not move, appears. The period average of the ADC's two samples removes the band around 250 kHz. Over 40 kHz after period averaging the noise is 3.09 uV rms at tt and 3.82 uV rms at ss_hot, the worst corner, which gives a dynamic range of 79.2 dB and 77.4 dB for the ±40 mV full-scale sine (model bench in the CI run on 11cf230, drawn cells extracted).

![Transfer function, model](model_transfer.png)

The period-averaged transfer function at tt from the model (same `make model-records` run). The closed loop's bandwidth of 364 kHz and the sinc response of the period average set it. It is 0.5 dB down at 44 kHz and 3 dB down at 105 kHz. The average of each period's two samples has its first zero at 250 kHz.

![Offset over 30 samples, model](model_offsets.png)

The residual offset that the model gives from the chopper edges over 30 mismatch samples at tt (same `make model-records` run): −9.98 to +5.70 uV, with a standard deviation of 3.4 uV. Each of the model's block simulations draws its own mismatch, so these samples are not the circuits of the offset bench, whose 8 samples at each corner are plotted below.

![Gain and offset against corner](gain_offset_corners.png)

Gain and residual input offset at each corner (doc/plot_characteristics.py, from spec/values.csv of the CI run on 409f7fb). The gain shows every sample and the nominal devices, and the offset every sample at each of the three common modes. The dashed lines are the specification's limits and the dotted line the stretch limit of 10 uV.

![Offset distribution](offset_samples.png)

The magnitude of the residual input offset over the 8 samples, 4 corners and 3 common modes of the same run, 96 values in all.

### Layout of the drawn cells

The pictures are drawn by doc/plot_layout.py from the GDS that `make layout` writes. The cap_array covers 28,200 um2, the chopper 1,240 um2 and the input pair 1,200 um2.

![cap_array layout](layout_cap_array.png)

![chopper layout](layout_chopper.png)

![input_pair layout](layout_input_pair.png)

## Application notes

### Sampling and averaging

The ADC must track while track is high and hold at its falling edge. track rises twice in every chopping period, once in ph1 and once in ph2, at the same place in each phase, so the ADC takes two samples a period (500 kS/s). Each sample is held one clock before its phase falls and 1.875 us after the chopper edge, which leaves 500 ns for the kickback of the sampling capacitor to settle (within 0.11 mV 450 ns after track rises, in the tt record of the CI run on 11cf230). The ripple-reduction loop removes most of the triangular chopping ripple, so single samples can be used. At zero input a single sample lies at most 2.9 mV from its period average over 8 samples at each corner and the three common modes (CI run on 409f7fb), against 25.2 mV before the loop. The samples of the first 10 chopping periods after settle falls (40 us, while the loop converges with the input chopper open and the output steps to the input) must be discarded.

| Single samples, `signoff sim` of each bench, three drawn cells extracted | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SINAD of the single samples, ±40 mV sine at 39.06 kHz through reset, nominal devices, dB | 72.57 | 71.87 | 69.30 | 70.55 |
| SINAD of the means of each period's two samples, same runs, dB | 92.58 | 82.45 | 73.27 | 87.41 |
| ph1 against ph2 sample difference, worst of the mismatch samples run, step bench, mV | 1.49 (8 samples) | 4.81 (2 samples) | not run | not run |
| SINAD cap of single samples that this difference sets for a full-scale sine, dB | 57.6 | 47.4 | | |

The sine through reset ran on commit 24bcf49 at tt and on 1cec633 at the other corners, there with fast integrating capacitors of 33 fF in place of the 47 fF kept, and the sample difference on 11f83e6 at tt and on a0fda2d at ss_cold.

A difference d between the two samples of a period is a tone at half the sample rate of amplitude d/2, so under mismatch the single samples of a full-scale sine read at most about 20 log10(566 mV / (d/2)). The mean of a period's two samples cancels that tone and the chopping ripple with it, and keeps the distortion and the chopper-edge transient below.

The chopper-edge transient has the same sign in both phases, so it stays in the mean as a small gain error of the samples. The `adc_gain` and `adc_offset` rows in the table above judge the mean of the two samples of each period. With a full-scale sine at ss_cold, the means of the sample pairs give a SINAD of 81.2 dB and the single samples 60.3 dB (`make sinad` on commit 70807ec, a 29.3 kHz sine of 40.5 mV peak at the taps from 40 us after settle falls, nominal devices), against 77.3 and 75.1 dB before the ripple-reduction loop and the first stage's clamp (`make sinad` on commit e1414f1), and the largest single sample is 0.80 V. The single samples lose to a chopping ripple of ±0.54 mV with nominal devices. That run predates the open input chopper of the fast window, and the loop had converged while the sine was moving, which froze that ripple in for the slow rate to remove, as the sine through reset shows. The ADC's input range must therefore hold ±0.9 V differential at the hold instant.

### Reset and rail moves

rst_n must be held low until vdd and the core rail are stable, and must be pulsed low again after any change of the core rail of more than about 50 mV. The input capacitors couple most of a rail step onto the virtual grounds, which return to vcmi only through the pseudo-resistors (about 0.8 GOhm and 11 pF, some 9 ms), and the input pair has no headroom for that at 1.62 V. One settle sequence of 64 clocks (4 us) restores the operating point, and the gain after a move from 0.6 to 1.2 V and a new reset is the `rail_move_gain` row above. The offset rows are read from 40 us after settle falls and nothing earlier is characterized, so the samples of the first ten chopping periods after each reset should be discarded.

### Input current and sense-line routing

The amplifier draws the chopped charge of Cin from the taps in proportion to the signal. Its differential input resistance is 1/(2 fchop Cin), about 190 kOhm with Cin of 10.5 pF, and 20 mV at the taps draws 108 nA at tt (121, 121 and 96 nA at ss_cold, ss_hot and ff_hot), out of inp and equal and opposite into inn (CI run on 8c12edb). The tap voltage is what the amplifier measures, so this current matters only through the resistance of the sense lines. With 200 Ohm on the inp line and 1 kOhm on the inn line the residual offset is 0.16 to 8.17 uV over the four corners (`offset_unequal_lines` above), against 23 to 34 uV before the first stage's outputs were clamped in the dead clock. The input current alone would move the taps' reading by its own drop across the difference of the lines, a gain error rather than an offset, so the offset has another cause, which is not separated. The two sense lines must therefore be routed alike, in the same layer, width and length, from taps placed symmetrically on the shunt. The characteristics assume 200 Ohm and 0.5 pF on each line.

### Shunt temperature coefficient

The amplifier measures the tap voltage, not the current. The kit's model of sky130_fd_pr__res_generic_m4 has a first-order temperature coefficient of 3.424e-3 per K and a second-order one of −7.739e-7 per K² about 30 C, so a metal4 shunt reads 0.897 times its 30 C value at 0 C and 1.252 times at 105 C, a ratio of 1.40 over the temperature range. Its sheet resistance moves from 0.038 to 0.056 Ohm per square across the kit's resistor corners, about 0.047 typical. These factors are computed from the model's parameters, not simulated. Both effects are far larger than the amplifier's gain error, so a current reading must be corrected with the die temperature near the shunt and calibrated once for the sheet resistance.

### Supply and rail rejection

With nominal devices the two halves of the amplifier are equal, so a disturbance common to both reaches the differential output only through mismatch and through the asymmetry of the drawn cells' parasitics. The rejection testbench (benches/rejection.spice, `make rejection`) puts a 20 mV peak sine at 46.9 kHz on the amplifier's own vdd pin and a 10 mV peak sine at 31.3 kHz on the core rail at 0.9 V, each a whole number of cycles in 16 chopping periods. The rail sine stays well below the 50 mV rail move that calls for a new reset. The period-averaged differential output is read at each frequency after 20 us of chopping, referred to the input by the gain of 20, and compared with the period-averaged sine.

| Figure | 8 samples | Nominal devices, drawn cells extracted | 8 samples before the ripple-reduction loop |
|---|---|---|---|
| Supply rejection, 46.9 kHz | 83.4 to 100.1 dB | 128.4 dB | 93.9 to 103.2 dB |
| Period-averaged output at the supply tone, peak | 3.73 to 25.6 uV | 0.143 uV | 2.62 to 7.59 uV |
| Core rail rejection, 31.3 kHz | 77.7 to 96.1 dB | 111.8 dB | 95.1 to 111.1 dB |
| Period-averaged output at the rail tone, peak | 3.06 to 25.5 uV | 0.501 uV | 0.54 to 3.43 uV |

The first two columns are from `make rejection` on commit 11cf230 at tt, and the last from `make rejection` on commit aa672ae, before the ripple-reduction loop. With all cells simulated from their schematics and nominal devices, both halves are exactly equal, and on commit aa672ae the rejection read 193.0 and 188.8 dB, the numerical floor of the simulation; that run was not repeated. At the extracted nominal devices the rail rejection is 111.8 dB, which the drawn cells' parasitics set. The samples lose about 10 dB of supply rejection and 17 dB of rail rejection against the figures before the loop and the first stage's clamp; which of the new parts passes the disturbance has not been separated. At these frequencies a 20 mV supply ripple thus appears as at most 1.3 uV at the input, and a 10 mV rail ripple as at most 1.3 uV. Other frequencies were not simulated.
