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
 clk 16 MHz ──► chop_clock ──► ph1, ph2, settle ──► choppers, output chopper, reset switches
                          ├──► rrl_clear, rrl_fast ──► ripple_loop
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
| ripple_loop | ripple-reduction loop: sense capacitors from the outputs, demodulator in phase with the output chopper, and the two blocks below |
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

| chop_clock pin | Direction | Use |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| ph1 | output | high for counts 1 to 31 of every 64 while chopping, high in settle |
| ph2 | output | high for counts 33 to 63 while chopping, high in settle |
| settle | output | high in reset and for the first 64 clocks after rst_n is released |
| track | output | ADC track window, high for counts 23 to 30 and 55 to 62 while chopping, low in reset and settle |
| rrl_clear | output | high in reset and until the first settle sequence after rst_n ends |
| rrl_fast | output | high in reset and for the first 8 chopping periods after settle falls, then low until the next reset |

The ripple-reduction loop's integrator is cleared only while rrl_clear is high, which follows rst_n alone. It integrates fast while rrl_fast is high, so the loop converges within the first 8 chopping periods after reset, and about 170 times slower afterwards, so that a signal step leaves it almost undisturbed. Every assertion of rst_n clears it and opens the fast window again.

While settle is high, both phases are high. The choppers then join their pairs of nodes and the reset switches hold the virtual grounds at vcmi, so every capacitor starts with no differential charge when the loop closes. Settle falls first, both phases stay high for one more clock, both are then low for one clock, and ph1 rises on the next clock. The chopper phases reach the amplifier through sky130_fd_sc_hd__buf_2 cells in every testbench, which stand for the output cells of the routed divider.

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
This section is generated by doc/characteristics.py from spec/values.csv of `signoff run signoff/meiro_chop.toml` in the CI run on fcfb7fe. Edit the script or rerun it, not the tables.

Least and greatest are taken over every value of a row at a corner (every sample and common mode where the row has them). Worst is the value nearest the limit, and names its sample where the row holds 8 fixed-seed mismatch samples.

| Parameter | Corner | Least | Greatest | Worst | Limit | Unit |
|---|---|---|---|---|---|---|
| Period-averaged gain of the 20 mV step, typical corner, nominal devices (main function) (`function_tt`) | tt | 20.143 | 20.143 | 20.143 | 19.6 to 20.4 | V/V |
| Period-averaged gain of the 20 mV step at every corner, nominal devices (main function) (`function`) | tt | 20.143 | 20.143 | 20.143 | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.905 | 19.905 | 19.905 | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.952 | 19.952 | 19.952 | 19.6 to 20.4 | V/V |
|  | ff_hot | 20.198 | 20.198 | 20.198 | 19.6 to 20.4 | V/V |
| Residual input offset, inputs shorted, no trim, 0.6 to 1.2 V common mode (extracted, every corner, mismatch) (`offset`) | tt | 0.83013 | 8.2587 | 8.2587 (sample 4) | at most 50 | uV |
|  | ss_cold | 0.050687 | 9.3135 | 9.3135 (sample 7) | at most 50 | uV |
|  | ss_hot | 0.61295 | 11.321 | 11.321 (sample 1) | at most 50 | uV |
|  | ff_hot | 1.9568 | 8.3023 | 8.3023 (sample 4) | at most 50 | uV |
| Gain, 20 V/V within 2% (extracted, every corner, mismatch) (`gain`) | tt | 20.139 | 20.154 | 20.154 (sample 2) | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.901 | 19.917 | 19.901 (sample 1) | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.945 | 19.964 | 19.945 (sample 1) | 19.6 to 20.4 | V/V |
|  | ff_hot | 20.194 | 20.208 | 20.208 (sample 2) | 19.6 to 20.4 | V/V |
| Input noise at 250 kHz from .noise with the choppers held, an estimate of the chopped floor (schematic, every corner, mismatch) (`noise`) | tt | 15.695 | 16.051 | 16.051 (sample 8) | at most 30 | nV/rtHz |
|  | ss_cold | 15.072 | 15.409 | 15.409 (sample 8) | at most 30 | nV/rtHz |
|  | ss_hot | 19.356 | 19.737 | 19.737 (sample 8) | at most 30 | nV/rtHz |
|  | ff_hot | 18.819 | 19.194 | 19.194 (sample 8) | at most 30 | nV/rtHz |
| DC CMRR: offset change between separate runs at 0.6 and 1.2 V common mode, 80 dB (extracted, every corner, mismatch) (`cmrr`) | tt | 0.47138 | 4.3422 | 4.3422 (sample 7) | at most 60 | uV |
|  | ss_cold | 0.53709 | 5.7817 | 5.7817 (sample 7) | at most 60 | uV |
|  | ss_hot | 0.078979 | 2.1967 | 2.1967 (sample 7) | at most 60 | uV |
|  | ff_hot | 0.0261 | 1.1253 | 1.1253 (sample 7) | at most 60 | uV |
| Period-averaged settling of the 20 mV step to 1% (schematic, every corner, mismatch) (`settling`) | tt | 3.0022 | 3.0023 | 3.0023 (sample 6) | at most 20 | us |
|  | ss_cold | 3.0026 | 3.0027 | 3.0027 (sample 6) | at most 20 | us |
|  | ss_hot | 7.0024 | 7.0026 | 7.0026 (sample 6) | at most 20 | us |
|  | ff_hot | 3.0021 | 3.0022 | 3.0022 (sample 3) | at most 20 | us |
| Supply current, averaged over whole chopping periods (schematic, typical) (`supply_current`) | tt | 184.13 | 184.13 | 184.13 | at most 450 | uA |
| Dynamic range, 40 mV peak differential sine over integrated noise in 40 kHz (model, every corner) (`dynamic_range`) | tt | 79.229 | 79.229 | 79.229 | at least 66 | dB |
|  | ss_cold | 79.575 | 79.575 | 79.575 | at least 66 | dB |
|  | ss_hot | 77.389 | 77.389 | 77.389 | at least 66 | dB |
|  | ff_hot | 77.651 | 77.651 | 77.651 | at least 66 | dB |
| Output chopping ripple, peak to peak, nominal devices (schematic, typical; stretch) (`ripple`) | tt | 0.71394 | 0.71394 | 0.71394 | at most 20 | mV |
| Residual input offset at most 10 uV (extracted, every corner, mismatch; stretch) (`offset_10uv`) | tt | 0.83013 | 8.2587 | 8.2587 (sample 4) | at most 10 | uV |
|  | ss_cold | 0.050687 | 9.3135 | 9.3135 (sample 7) | at most 10 | uV |
|  | ss_hot | 0.61295 | 11.321 | 11.321 (sample 1) | at most 10 | uV |
|  | ff_hot | 1.9568 | 8.3023 | 8.3023 (sample 4) | at most 10 | uV |
| Phase margin of the differential loop, choppers held in each phase, ADC load tracking (schematic, every corner, mismatch) (`phase_margin_diff`) | tt | 90.077 | 90.121 | 90.077 (sample 8) | at least 60 | deg |
|  | ss_cold | 91.046 | 91.115 | 91.046 (sample 8) | at least 60 | deg |
|  | ss_hot | 90.351 | 90.381 | 90.351 (sample 8) | at least 60 | deg |
|  | ff_hot | 88.982 | 89.005 | 88.982 (sample 1) | at least 60 | deg |
| Phase margin of the CMFB loop, choppers held in each phase (schematic, every corner, mismatch) (`phase_margin_cm`) | tt | 92.325 | 93.036 | 92.325 (sample 6) | at least 45 | deg |
|  | ss_cold | 94.353 | 95.245 | 94.353 (sample 6) | at least 45 | deg |
|  | ss_hot | 95.189 | 95.751 | 95.189 (sample 6) | at least 45 | deg |
|  | ff_hot | 91.914 | 92.528 | 91.914 (sample 6) | at least 45 | deg |
| Start-up: supply ramp to period-averaged output within 1% of its settled value (schematic, every corner) (`startup`) | tt | 13.262 | 13.262 | 13.262 | at most 100 | us |
|  | ss_cold | 13.263 | 13.263 | 13.263 | at most 100 | us |
|  | ss_hot | 13.262 | 13.262 | 13.262 | at most 100 | us |
|  | ff_hot | 13.262 | 13.262 | 13.262 | at most 100 | us |
| Chopped noise floor of the model against the transistor estimate (model and schematic, typical) (`model_agreement`) | tt | 0.41145 | 0.41145 | 0.41145 | at most 15 | % |
| Self-checking bench of the chopper clock divider: mismatches against its reference model (`logic_failures`) | tt | 0 | 0 | 0 | at most 0 |  |
| Clock cycles compared by the self-checking bench (`logic_checked`) | tt | 4096 | 4096 | 4096 | at least 256 | cycles |
| Unknown or floating outputs after reset in Icarus (`logic_reset_unknowns`) | tt | 0 | 0 | 0 | at most 0 |  |
| Worst setup slack of the routed divider, slow and fast corners, 5% derate (`flow_setup_slack`) | tt | 9.982 | 9.982 | 9.982 | at least 0 | ns |
| Worst hold slack of the routed divider, slow and fast corners, 5% derate (`flow_hold_slack`) | tt | 0.2082 | 0.2082 | 0.2082 | at least 0 | ns |
| Routing DRC and antenna violations of the routed divider (`flow_violations`) | tt | 0 | 0 | 0 | at most 0 |  |

Rows of the project's own configuration in the same run:

| Parameter | Corner | Least | Greatest | Worst | Limit | Unit |
|---|---|---|---|---|---|---|
| Gain as the ADC samples it, from the mean of the two track-end samples of each chopping period (drawn cells extracted, every corner, mismatch) (`adc_gain`) | tt | 20.119 | 20.133 | 20.133 (sample 2) | 19.6 to 20.4 | V/V |
|  | ss_cold | 20.06 | 20.074 | 20.074 (sample 2) | 19.6 to 20.4 | V/V |
|  | ss_hot | 20.076 | 20.093 | 20.093 (sample 2) | 19.6 to 20.4 | V/V |
|  | ff_hot | 20.148 | 20.162 | 20.162 (sample 2) | 19.6 to 20.4 | V/V |
| Residual input offset as the ADC samples it, from the mean of the track-end samples, at 0.6, 0.9 and 1.2 V (drawn cells extracted, every corner, mismatch) (`adc_offset`) | tt | 0.0044665 | 4.8116 | 4.8116 (sample 1) | at most 50 | uV |
|  | ss_cold | 0.06654 | 5.4133 | 5.4133 (sample 1) | at most 50 | uV |
|  | ss_hot | 0.1471 | 8.8567 | 8.8567 (sample 1) | at most 50 | uV |
|  | ff_hot | 0.42613 | 6.0522 | 6.0522 (sample 1) | at most 50 | uV |
| Residual input offset with 200 Ohm on one sense line and 1 kOhm on the other, 0.9 V common mode (drawn cells extracted, every corner) (`offset_unequal_lines`) | tt | 28.961 | 28.961 | 28.961 | at most 50 | uV |
|  | ss_cold | 22.684 | 22.684 | 22.684 | at most 50 | uV |
|  | ss_hot | 23.006 | 23.006 | 23.006 | at most 50 | uV |
|  | ff_hot | 34.419 | 34.419 | 34.419 | at most 50 | uV |
| Gain after the core rail moves from 0.6 to 1.2 V and rst_n is pulsed again (drawn cells extracted, every corner) (`rail_move_gain`) | tt | 20.082 | 20.082 | 20.082 | 19.6 to 20.4 | V/V |
|  | ss_cold | 19.965 | 19.965 | 19.965 | 19.6 to 20.4 | V/V |
|  | ss_hot | 19.957 | 19.957 | 19.957 | 19.6 to 20.4 | V/V |
|  | ff_hot | 20.156 | 20.156 | 20.156 | 19.6 to 20.4 | V/V |
| Vds beyond Vdsat of the tail, its cascode, each side of the input pair and the first-stage loads, before the step and in the settled periods after it, away from the chopper edges (drawn cells extracted, every corner, mismatch) (`headroom`) | tt | 110.89 | 539.15 | 110.89 (sample 2) | at least 50 | mV |
|  | ss_cold | 98.402 | 586.78 | 98.402 (sample 4) | at least 50 | mV |
|  | ss_hot | 116.77 | 473.89 | 116.77 (sample 2) | at least 50 | mV |
|  | ff_hot | 93.488 | 570.78 | 93.488 (sample 7) | at least 50 | mV |
| On-resistance of one chopper gate at 0.6, 0.9 and 1.2 V (extracted, every corner) (`chopper_ron`) | tt | 101.73 | 297.68 | 297.68 | at most 1000 | Ohm |
|  | ss_cold | 169.54 | 753.35 | 753.35 | at most 1000 | Ohm |
|  | ss_hot | 209.3 | 525.44 | 525.44 | at most 1000 | Ohm |
|  | ff_hot | 87.635 | 181.96 | 181.96 | at most 1000 | Ohm |
<!-- characteristics end -->

In the CI run on fcfb7fe the stretch row `offset_10uv` is not met at ss_hot, where 4 of its 96 values lie above 10 uV. It gates nothing.

### Crossings

The short testbenches also run with nominal devices at seven crossings of the operating ranges that the locked corners leave out (signoff/crossings.toml): ss at 1.62 V and 105 C with resistors and capacitors low, ff at 1.62 V and 105 C low and high, tt at 1.62 V and 105 C, ss at 1.62 V and 0 C low, ss at 1.98 V and 0 C high, and ff at 1.98 V and 0 C low. The full-scale step of 40 mV runs at ss_hot and at ff, 1.62 V, 105 C, high. In the CI run on fcfb7fe every row held:

| Figure | Limit | Worst over the crossings |
|---|---|---|
| Gain, 20 mV step | 19.6 to 20.4 V/V | 19.97 (ss, 1.62 V, 0 C, low) to 20.20 (ff, 1.98 V, 0 C, low) |
| Gain, 40 mV step | 19.6 to 20.4 V/V | 19.71 (ss_hot), 19.74 (ff, 1.62 V, 105 C, high) |
| Headroom, 20 mV step | at least 50 mV | 84.8 mV (ss, 1.62 V, low, at 0 C and 105 C) |
| Headroom, 40 mV step | at least 50 mV | 80.5 mV (ss_hot) |
| Input noise at 250 kHz, estimate | at most 30 nV/rtHz | 19.72 nV/rtHz (ss, 1.62 V, 105 C, low) |
| Phase margin, differential and CMFB loop | at least 60 and 45 deg | 88.99 and 89.25 deg |
| OTA open-loop DC gain | at least 80 dB | 86.11 dB (ff, 1.62 V, 105 C, high) |
| Start-up | at most 100 us | 13.26 us |

The full-scale gain at ss_hot, 0.11 V/V above its limit, is the figure nearest a limit.

## Typical curves

![Step response at tt](step_tt.png)

The step response at tt with nominal devices (doc/plot_step.py, from the tt record of the CI run on a0ba2f0) shows the differential output, its period averages and 20 times the tap voltage around a 20 mV step. The downward spikes every 2 us are the kickback of the ADC's sampling capacitors as track rises, and the small upward spikes are the chopper edges. The period averages settle to 1% within the first chopping period after the step (3.0 us in the `settling` row at tt, which counts whole periods).

![Input-referred noise, model](model_noise.png)

The input-referred noise spectrum at tt from the model, with the drawn cells extracted (`make model-records` on b09711c, doc/plot_model.py). It is an estimate, since ngspice has no periodic noise analysis: the model sums the `.noise` densities of the blocks with the phases held, folds the first stage's noise about the odd harmonics of 250 kHz, and adds the choppers and sense lines. With the phases held the flicker noise of the first stage rises below its corner of about 35 kHz. Chopped, the floor is flat at about 15.5 nV/rtHz from 10 Hz to 100 kHz and rises to 17.5 nV/rtHz at 1 Hz, where the flicker noise of the stages after the output chopper, which chopping does not move, appears. The period average of the ADC's two samples removes the band around 250 kHz. Over 40 kHz after period averaging the noise is 3.09 uV rms at tt and 3.82 uV rms at ss_hot, the worst corner, which gives a dynamic range of 79.2 dB and 77.4 dB for the ±40 mV full-scale sine (model bench in the CI run on fcfb7fe, drawn cells extracted).

![Transfer function, model](model_transfer.png)

The period-averaged transfer function at tt from the model (same `make model-records` run). The closed loop's bandwidth of 364 kHz and the sinc response of the period average set it. It is 0.5 dB down at 44 kHz and 3 dB down at 105 kHz. The average of each period's two samples has its first zero at 250 kHz.

![Offset over 30 samples, model](model_offsets.png)

The residual offset that the model gives from the chopper edges over 30 mismatch samples at tt (same `make model-records` run): −9.99 to +5.70 uV, with a standard deviation of 3.4 uV. Each of the model's block simulations draws its own mismatch, so these samples are not the circuits of the offset bench, whose 8 samples at each corner are plotted below.

![Gain and offset against corner](gain_offset_corners.png)

Gain and residual input offset at each corner (doc/plot_characteristics.py, from spec/values.csv of the CI run on fcfb7fe). The gain shows every sample and the nominal devices, and the offset every sample at each of the three common modes. The dashed lines are the specification's limits and the dotted line the stretch limit of 10 uV.

![Offset distribution](offset_samples.png)

The magnitude of the residual input offset over the 8 samples, 4 corners and 3 common modes of the same run, 96 values in all.

### Layout of the drawn cells

The pictures are drawn by doc/plot_layout.py from the GDS that `make layout` writes. The cap_array covers 28,200 um2, the chopper 1,240 um2 and the input pair 1,200 um2.

![cap_array layout](layout_cap_array.png)

![chopper layout](layout_chopper.png)

![input_pair layout](layout_input_pair.png)

## Application notes

### Sampling and averaging

The ADC must track while track is high and hold at its falling edge. track rises twice in every chopping period, once in ph1 and once in ph2, at the same place in each phase, so the ADC takes two samples a period (500 kS/s). Each sample is held one clock before its phase falls and 1.875 us after the chopper edge, which leaves 500 ns for the kickback of the sampling capacitor to settle (within 0.1 mV 450 ns after track rises, in the tt record of the CI run on a0ba2f0). The ripple-reduction loop removes most of the triangular chopping ripple, so single samples can be used: over 8 samples at each corner the output ripple before the step is at most RRL_BEFORE mVpp, and each track-end sample lies at most RRL_SAMPLE mV from the mean of the output over its chopping period, before and after a 20 mV step (Electrical characteristics). The loop converges in the first 8 chopping periods after each reset, so the samples of the first 40 us after settle falls should be discarded. Averaging the two samples of each period cancels what is left of the chopping ripple.

The chopper-edge transient has the same sign in both phases, so it stays in the mean as a small gain error of the samples. The `adc_gain` and `adc_offset` rows in the table above judge the mean of the two samples of each period. With a full-scale sine at ss_cold, the means of the sample pairs give a SINAD of 77.3 dB and the single samples 75.1 dB (`make sinad` on commit e1414f1, a 29.3 kHz sine of about 40.5 mV at the taps, nominal devices), and the largest single sample is 0.80 V. The ADC's input range must therefore hold ±0.9 V differential at the hold instant.

### Reset and rail moves

rst_n must be held low until vdd and the core rail are stable, and must be pulsed low again after any change of the core rail of more than about 50 mV. The input capacitors couple most of a rail step onto the virtual grounds, which return to vcmi only through the pseudo-resistors (about 0.8 GOhm and 11 pF, some 9 ms), and the input pair has no headroom for that at 1.62 V. One settle sequence of 64 clocks (4 us) restores the operating point, and the gain after a move from 0.6 to 1.2 V and a new reset is the `rail_move_gain` row above. The offset rows are read from 40 us after settle falls and nothing earlier is characterized, so the samples of the first ten chopping periods after each reset should be discarded.

### Input current and sense-line routing

The amplifier draws the chopped charge of Cin from the taps in proportion to the signal. Its differential input resistance is 1/(2 fchop Cin), about 190 kOhm with Cin of 10.5 pF, and 20 mV at the taps draws IIN_TT nA at tt (IIN_ALL at ss_cold, ss_hot and ff_hot), out of inp and equal and opposite into inn (CI run on 8c12edb). The tap voltage is what the amplifier measures, so this current matters only through the resistance of the sense lines. With 200 Ohm on the inp line and 1 kOhm on the inn line the residual offset is UNEQ_RANGE uV (`offset_unequal_lines` above), against 23 to 34 uV before the first stage's outputs were clamped in the dead clock. The input current alone would move the taps' reading by its own drop across the difference of the lines, a gain error rather than an offset, so the offset has another cause, which is not separated. The two sense lines must therefore be routed alike, in the same layer, width and length, from taps placed symmetrically on the shunt. The characteristics assume 200 Ohm and 0.5 pF on each line.

### Shunt temperature coefficient

The amplifier measures the tap voltage, not the current. The kit's model of sky130_fd_pr__res_generic_m4 has a first-order temperature coefficient of 3.424e-3 per K and a second-order one of −7.739e-7 per K² about 30 C, so a metal4 shunt reads 0.897 times its 30 C value at 0 C and 1.252 times at 105 C, a ratio of 1.40 over the temperature range. Its sheet resistance moves from 0.038 to 0.056 Ohm per square across the kit's resistor corners, about 0.047 typical. These factors are computed from the model's parameters, not simulated. Both effects are far larger than the amplifier's gain error, so a current reading must be corrected with the die temperature near the shunt and calibrated once for the sheet resistance.

### Supply and rail rejection

With nominal devices the two halves of the amplifier are equal, so a disturbance common to both reaches the differential output only through mismatch and through the asymmetry of the drawn cells' parasitics. The rejection testbench (benches/rejection.spice, `make rejection`) puts a 20 mV peak sine at 46.9 kHz on the amplifier's own vdd pin and a 10 mV peak sine at 31.3 kHz on the core rail at 0.9 V, each a whole number of cycles in 16 chopping periods. The rail sine stays well below the 50 mV rail move that calls for a new reset. The period-averaged differential output is read at each frequency after 20 us of chopping, referred to the input by the gain of 20, and compared with the period-averaged sine.

| Figure | 8 samples | Nominal devices, drawn cells extracted | Nominal devices, all schematic |
|---|---|---|---|
| Supply rejection, 46.9 kHz | 93.9 to 103.2 dB | 127.3 dB | 193.0 dB |
| Period-averaged output at the supply tone, peak | 2.62 to 7.59 uV | 0.164 uV | 0.00008 uV |
| Core rail rejection, 31.3 kHz | 95.1 to 111.1 dB | 110.5 dB | 188.8 dB |
| Period-averaged output at the rail tone, peak | 0.54 to 3.43 uV | 0.580 uV | 0.00007 uV |

The figures are from `make rejection` on commit aa672ae at tt (the sample columns and the extracted nominal column), and the last column from `signoff sim sweeps/meiro_chop_sweeps.toml rejection --corner tt --samples 0 --schematic` on the same commit. The all-schematic column is the numerical floor of the simulation, since both halves are then exactly equal. At the extracted nominal devices the rail rejection is already 110.5 dB, which is set by the drawn cells' parasitics. At these frequencies a 20 mV supply ripple thus appears as at most 0.4 uV at the input, and a 10 mV rail ripple as at most 0.18 uV. Other frequencies were not simulated.
