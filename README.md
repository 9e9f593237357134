# meiro-chop

meiro-chop is a chopper-stabilized, capacitively coupled instrumentation amplifier on SKY130 for on-die power telemetry. It senses the millivolt drop across a metal shunt in a processor's core rail at 0.6 to 1.2 V, amplifies it by 20 and drives the sampling input of an ADC. It runs from 1.62 to 1.98 V at junction temperatures of 0 to 105 C, and holds its residual input offset within 50 uV without trim.

Chopping at 250 kHz moves the OTA's offset and flicker noise out of the 40 kHz signal band. The input chopper turns the shunt voltage into a square wave across the input capacitors Cin, the first stage amplifies it at the chopping frequency, and the output chopper between the two stages returns it to baseband, where the Miller second stage integrates it. The feedback chopper modulates the output again before the feedback capacitors Cfb, so the charges of Cin and Cfb cancel at the virtual ground in both phases and the gain is Cin/Cfb = 20. The first stage's own offset leaves the output chopper as a 250 kHz square current, which the Miller stage turns into a triangle at the output. A ripple-reduction loop senses that triangle through small capacitors, demodulates it in phase with the output chopper, integrates it and sinks a correcting current from the first stage's outputs, so that single ADC samples sit close to the period average.

```
 rail ── shunt 1 mOhm ──┬── 200 Ohm, 0.5 pF ── inp ─┐                 ┌──── feedback chopper (crossed) ◄───┐
                        └── 200 Ohm, 0.5 pF ── inn ─┤                 │                                     │
                                                    ▼                 ▼ Cfb 0.5 pF                          │
                                 input chopper (straight) ──► Cin 10 pF ──► vg_p/vg_n ──► input_pair ──► ota ──► outp/outn ──► ADC
                                                                               ▲                         ▲  ▲
                                                            input_bias (pseudo-resistors, reset)      cmfb  bias ◄── ibias 10 uA
 clk 16 MHz ──► chop_clock ──► buf_2 ──► ph1, ph2, settle ──► feedback chopper, output chopper, reset switches
                                    ├──► input_ph1, input_ph2, input_join ──► input chopper, plate_join
                                    ├──► rrl_clear, rrl_fast, demod_ph1, demod_ph2 ──► ripple_loop
                                    └──► track ──► ADC track and hold

 outp/outn ──► Csense 14 fF ──► demodulator ──► integrator, Cint fast and slow ──► injector ──► first-stage outputs
```

The transfer is outp − outn = +20 (inp − inn), with inp on the rail side of the shunt, so a load current gives a positive output step.

## Results

The figures below come from one run of .ci/run on commit 409f7fb in a clean clone with an empty HOME (the CI run on 409f7fb). Every figure of that run outside the offset bench is the same as in the CI run on 0047303, which the later sections name. Its `signoff run signoff/meiro_chop.toml` simulates the whole amplifier at transistor level, with the clock divider in ngspice through d_cosim, at the four locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 105 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C). The chopper, input_pair and cap_array are simulated from the netlists that Magic extracts from their drawn cells, all three together in one circuit; input_bias, ota, cmfb, the ripple-reduction loop's three cells and bias are simulated from their SPICE netlists, which is why signoff's table calls every row "met on the schematic". Rows with samples hold the least and greatest of 8 fixed-seed mismatch samples at each corner (for offset, over both common modes as well). Every locked row is met. The run ended SIGNOFF OPEN, because four rows of the project's own (rrl_ripple_before, rrl_ripple_after, rrl_sample_error and rrl_sample_difference, under Ripple-reduction loop and Single samples through reset below) and one stretch row (rrl_ripple_before_stretch) are missed, and all stand in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain, nominal devices (function_tt, function) | 19.6 to 20.4 V/V | 19.932 | 19.875 | 19.843 | 19.951 | met |
| Gain, 8 samples (gain) | 19.6 to 20.4 V/V | 19.921 to 19.934 | 19.836 to 19.896 | 19.820 to 19.860 | 19.940 to 19.954 | met |
| Residual input offset at 0.6 and 1.2 V, 8 samples (offset) | at most 50 uV | 5.26 | 6.60 | 7.24 | 5.58 | met |
| Offset change from 0.6 to 1.2 V common mode, 8 samples (cmrr) | at most 60 uV | 0.27 | 3.06 | 0.67 | 0.12 | met |
| Input noise at 250 kHz, estimate, 8 samples (noise) | at most 30 nV/rtHz | 16.18 | 15.49 | 19.98 | 19.53 | met |
| Period-averaged settling to 1%, 8 samples (settling) | at most 20 us | 3.00 | 3.00 | 7.00 | 3.00 | met |
| Supply current (supply_current) | at most 450 uA | 186.9 | | | | met; the row judges tt |
| Phase margin, differential loop, both phases, 8 samples (phase_margin_diff) | at least 60 deg | 89.73 | 90.75 | 90.05 | 88.61 | met |
| Phase margin, CMFB loop, both phases, 8 samples (phase_margin_cm) | at least 45 deg | 91.89 | 93.05 | 94.35 | 91.29 | met |
| Start-up from the supply ramp (startup) | at most 100 us | 37.26 | 37.26 | 37.26 | 37.26 | met |
| Output ripple, nominal devices (ripple, stretch) | at most 20 mV | 0.08 | | | | met |
| Residual offset, stretch (offset_10uv) | at most 10 uV | 5.26 | 6.60 | 7.24 | 5.58 | met |
| Dynamic range, ±40 mV sine over the noise in 40 kHz, model (dynamic_range) | at least 66 dB | 79.23 | 79.58 | 77.39 | 77.65 | met |
| Model's noise floor against the transistor estimate (model_agreement) | at most 15% | 1.12 | | | | met; the row judges tt |

The divider's rows run once, with no analog corner:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Mismatches against the reference model (logic_failures) | 0 | 0 | met |
| Clock cycles compared (logic_checked) | at least 256 | 4096 | met |
| Outputs X or Z at a clock edge after reset (logic_reset_unknowns) | 0 | 0 | met |
| Worst setup slack of the routed divider, slow and fast Liberty, 5% derate (flow_setup_slack) | at least 0 ns | 9.989 ns | met |
| Worst hold slack, same (flow_hold_slack) | at least 0 ns | 0.178 ns | met |
| Routing DRC and antenna violations (flow_violations) | 0 | 0 | met |

Rows of the project's own configuration, in the same run (the ripple-reduction loop's rows are under its own heading below):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| chopper_ron, one extracted chopper gate at 0.6, 0.9 and 1.2 V | at most 1000 Ohm | 298 | 753 | 525 | 182 | met |
| vg_equilibrium, vg_p − vg_n with junction leakage, 8 samples | at most 1 mV | 0.069 | 0.025 | 0.276 | 0.303 | met |
| vg_path_min, vg to vcmi path resistance, 8 samples | 0.3 to 3 GOhm | 0.73 to 0.80 | 0.66 to 0.73 | 1.08 to 1.15 | 0.87 to 0.93 | met |
| noise and loop fixtures, \|outp − outn\| and \|vg − vcmi\| at the operating point, 8 samples | at most 0.2 V and 50 mV | 0.031 V, 0.6 mV | 0.032 V, 0.8 mV | 0.019 V, 4.1 mV | 0.025 V, 4.0 mV | met |
| ota_gain, the OTA's open-loop DC gain, both phases, 8 samples | at least 80 dB | 91.34 | 90.17 | 86.31 | 91.16 | met |
| release_vg, vg_p − vg_n left after release | at most 1 mV | 0.0032 | 0.0009 | 0.0013 | 0.024 | met |
| release_out, outp − outn 10 ns before settle falls | at most 5 mV | 2e-7 | 6e-7 | 3e-7 | 6e-8 | met |
| headroom, Vds beyond Vdsat of the tail, its cascode, each side of the pair and the loads, before the step and in its settled periods away from the chopper edges, 8 samples | at least 50 mV | 99.9 | 88.3 | 100.1 | 93.3 | met |
| offset_unequal_lines, 200 Ohm on the inp line and 1 kOhm on the inn line, 0.9 V, nominal devices | at most 50 uV | 0.16 | 8.17 | 0.90 | 2.89 | met |
| rail_move_gain, gain after a rail move and a new reset | 19.6 to 20.4 V/V | 19.90 | 19.94 | 19.86 | 19.93 | met |
| adc_gain, gain of the mean of each period's two track-end samples, 8 samples | 19.6 to 20.4 V/V | 20.08 | 20.05 to 20.07 | 20.05 to 20.07 | 20.10 | met |
| adc_offset, offset of the track-end samples at 0.6 and 1.2 V, 8 samples | at most 50 uV | 5.59 | 5.83 | 7.34 | 5.78 | met |
| offset_mid, residual input offset at 0.9 V from the step bench's two periods before its step, 8 samples | at most 50 uV | 5.28 | 6.04 | 7.29 | 5.64 | met |
| offset_mid_10uv, the same, stretch | at most 10 uV | 5.28 | 6.04 | 7.29 | 5.64 | met |
| adc_offset_mid, offset of the track-end samples at 0.9 V, same runs | at most 50 uV | 5.62 | 5.72 | 7.45 | 5.79 | met |
| model_noise, the model's noise floor at 250 kHz, estimate | at most 30 nV/rtHz | 15.81 | 15.20 | 19.50 | 18.93 | met |
| tap_step, the step's tap voltage against its set value, 8 samples | at most 2% | 6e-6 | 6e-6 | 9e-6 | 5e-6 | met |

The least margin of each part of the stack over the 8 samples, in mV: tail 111.7, 125.1, 130.6 and 92.2 at tt, ss_cold, ss_hot and ff_hot; cascode 99.5, 88.2, 100.2 and 114.2; the pair's worse side 434.4, 263.5, 180.9 and 594.6; the loads 530.0, 578.6, 476.7 and 446.2. The injector takes its current out of the first-stage loads, so the pair's drains sit lower than before the ripple-reduction loop and the pair has more margin, while the cascode has 10 to 17 mV less at tt, ss_cold and ss_hot. Among the locked corners the tail has its least margin at ff_hot and the cascode at ss_cold. Among the crossings below the tail has 84.7 mV at ss with the resistors low and 0 C, and the pair 154.3 mV with the 40 mV step at ss_hot (80.5 mV before the ripple-reduction loop).

The step bench also prints the average current of each sense line, which is the current that the amplifier draws from the Kelvin taps: 108 nA at tt, 121 nA at ss_cold, 121 nA at ss_hot and 96 nA at ff_hot with 20 mV at the taps and nominal devices, out of inp and equal and opposite in inn. It is the chopped charge of Cin, a differential input resistance of 1/(2 fchop Cin), about 190 kOhm. With 200 Ohm on one line and 1 kOhm on the other the offset reads 0.16 to 8.17 uV over the four corners (offset_unequal_lines above), against 23 to 34 uV in the CI run on fcfb7fe, before the first stage's outputs were clamped in the dead clock. That current's drop across the difference of the lines would change the gain of the taps' reading rather than its offset, so the offset has another cause, which has not been separated. Route the two sense lines alike.

With nominal devices at tt the noise and loop benches read the same with and without their DC fixture (`signoff sim` at tt, `--samples 0`, the fixture's lines removed in a scratch copy of each deck, on commit 31ad587, before the cells were drawn): 14.453 nV/rtHz in both, a differential margin of 88.274 and 88.278 degrees, and a CMFB margin of 105.05 degrees in both.

![Step response at tt](doc/step_tt.png)

The plot (doc/plot_step.py, from the tt record of the CI run on 11cf230) shows the output and its period averages around the step. After the step the deep downward spikes at the chopper edges are the feedback chopper reconnecting Cfb: the output falls from about 0.4 V most of the way to zero for a few ns (to 5.1 mV at the lowest in the settled periods). The smaller spikes, to about 0.27 V some 0.6 us before each edge, are the ADC's kickback as track rises, since its sampling capacitors return to vdd/2 between tracks. In that record the output is within 0.9 mV of its track-end value 100 ns after track rises and within 0.11 mV after 450 ns, before track falls 500 ns after it rose.

The input noise is an estimate of the chopped floor from `.noise` at 250 kHz with the choppers held in one phase. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked circuit cannot be simulated directly.

Rows that are not met, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons. CI prints that list.

### Crossings

signoff/crossings.toml runs the short benches with nominal devices, and the extracted cells, at seven crossings of the specification's ranges that the locked corners leave out: ss at 1.62 V and 105 C with resistors and capacitors low (ss_hot_rlow), ff at 1.62 V and 105 C low and high (ff_lv_hot_rlow, ff_lv_hot_rhigh), tt at 1.62 V and 105 C (tt_lv_hot), ss at 1.62 V and 0 C low (ss_cold_rlow), ss at 1.98 V and 0 C high (ss_hv_cold_rhigh) and ff at 1.98 V and 0 C low (ff_hv_cold_rlow). It also runs the step with a 40 mV input, the full scale, at ss_hot and ff_lv_hot_rhigh, and a reversal of the taps from +40 to −40 mV at ss_hot and ff_lv_hot_rlow. In the CI run on 409f7fb it ended SIGNOFF OPEN, with the reversal's ripple missed and printed in signoff/pending (the same figures as in the CI run on 0047303):

| Row | Limit | Worst over the seven crossings |
|---|---|---|
| gain, 20 mV step | 19.6 to 20.4 V/V | 19.86 (ff_lv_hot_rhigh) to 19.97 (ff_hv_cold_rlow) |
| gain_full_scale, 40 mV step | 19.6 to 20.4 V/V | 19.82 (ss_hot), 19.85 (ff_lv_hot_rhigh) |
| headroom, 20 mV step | at least 50 mV | 84.7 (ss_cold_rlow) |
| headroom_full_scale, 40 mV step | at least 50 mV | 104.5 (ss_hot) |
| noise | at most 30 nV/rtHz | 20.10 (ss_hot_rlow) |
| phase margins, differential and CMFB | at least 60 and 45 deg | 88.62 and 87.14 |
| ota_gain | at least 80 dB | 87.09 (ff_lv_hot_rhigh) |
| startup | at most 100 us | 37.26 |
| vg_path_min | 0.3 to 3 GOhm | 0.61 (ff_hv_cold_rlow) to 1.12 (ss_hot_rlow) |
| reversal_gain, +40 to −40 mV | 19.6 to 20.4 V/V | 19.82 (ss_hot), 19.90 (ff_lv_hot_rlow) |
| reversal_ripple, from 20 us after the reversal | at most 5 mVpp | 9.74 (ss_hot), 7.80 (ff_lv_hot_rlow), missed |

The full-scale gain at ss_hot reads 19.82 in the CI run on 0047303, against 19.71 in the CI run on fcfb7fe, and the pair keeps 154.3 mV of margin there against 80.5 mV, since the injector takes its current out of the first-stage loads and their drains sit lower.

### ADC samples

The ADC reads the amplifier at the falling edges of chop_clock's track output. The figures are from the CI run on 409f7fb, except the SINAD, which is from `make sinad` on commit 70807ec (the same circuits, with the sine bench's window moved after the loop's fast window).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Period-averaged gain, nominal devices | 19.932 | 19.875 | 19.843 | 19.951 |
| Gain of the track-end samples (adc_gain), nominal devices | 20.083 | 20.062 | 20.058 | 20.103 |
| Single sample from its period average at zero input (adc_deviation_mv), 8 samples at 0.6 and 0.9 V | 1.0 to 2.2 mV | 1.3 to 2.9 mV | 0.7 to 1.9 mV | 1.2 to 2.6 mV |
| The same at 1.2 V, 8 samples | 1.0 to 2.3 mV | 1.2 to 2.7 mV | 0.6 to 2.0 mV | 1.1 to 2.8 mV |
| Single sample from its period average around the 20 mV step (step.sample_error_mv), 8 samples | 3.74 to 5.62 mV | 4.80 to 7.31 mV | 4.83 to 6.72 mV | 3.99 to 6.01 mV |
| SINAD of the means of each period's two samples, 29.3 kHz sine of 40.5 mV peak at the taps, nominal devices | | 81.2 dB | | |
| SINAD of the single samples, same run | | 60.3 dB | | |
| Largest single sample in that run | | 0.80 V | | |

Before the ripple-reduction loop a single sample at zero input sat up to 25.2 mV from its period average (CI run on fcfb7fe); in the CI run on 409f7fb it is at most 2.9 mV over the 8 samples, the four corners and the three common modes. With a signal, single samples and the mean of a period's two samples both carry the chopper-edge residual, which has the same sign in both phases. It starts in the dead clock, where the opening input and feedback choppers leave vg_p − vg_n near 10 mV for 62.5 ns. The first stage, cut off from the second by the output chopper, used to integrate that error, and the output then carried about 19 mV that decayed with the loop's time constant, so 7% of it was left at the track end. The first stage's outputs are now shorted in the dead clock, which left a third of that transient (Design failures, ota). The residual is budgeted as a gain error of the samples. The full-scale sine's SINAD at ss_cold reads 81.2 dB for the means and 60.3 dB for the single samples, against 77.3 and 75.1 dB before the loop and the clamp (`make sinad` on commit e1414f1). The single samples lose to one component: the ph1 samples sit 0.54 mV above and the ph2 samples 0.54 mV below the sine fitted to them, a chopping ripple with nominal devices. That run predates the open input chopper of the fast window, and the loop had converged while the sine was moving, which froze that ripple in for the slow rate to remove, as the sine through reset shows. Against the period-averaged gain, which the feedback chopper's reconnection spikes also move, the sampled gain differs by +0.8% at tt, +1.0% at ss_cold, +1.1% at ss_hot and +0.8% at ff_hot, and adc_gain holds it within the specification's 2% at every corner.

### Ripple-reduction loop

Any DC difference at the first stage's outputs d_p and d_n, from the mismatch of the pair and its loads, leaves the output chopper as a 250 kHz square current into the Miller stage, and the output carries it as a triangle. Before the loop that triangle read 5.3 to 55.1 mVpp over the 8 samples at tt (CI run on fcfb7fe), and single samples sat up to 25 mV from their period average. The loop follows the AC-coupled ripple-reduction loop of Wu, Makinwa and Huijsing (chopper current-feedback instrumentation amplifier with a 1 mHz 1/f corner, 2009). Sense capacitors of 14 fF from each output feed a demodulator that switches them between the integrator's two virtual grounds in phase with the output chopper, so the triangle's slope becomes a DC current. The integrator (rrl_integrator) holds it on Cint, and the injector (rrl_injector) sinks a correcting current from d_p and d_n, at 7.2 uS and at least ±3.4 uA. Each half period the loop removes the share a = (T/2 / Cmiller) gm4 Csense/Cint of the ripple, which the model gives as 0.44 with the fast capacitors (47 fF) and 0.0026 with the slow ones (8.0 pF) switched in, at tt. chop_clock keeps the loop fast for the first 6 chopping periods after the power-up reset and slow after it, since a signal step moves the output mostly within one half period and leaves a false charge of about Csense times the step on Cint, which returns as a ripple of a times the step.

What the loop leaves is set by the integrator. Its input offset (0.79 mV spread over 8 samples at tt) and the correction voltage over its gain of about 110 keep its two virtual grounds apart, and every chopper edge moves the sense plates from one to the other, so that difference pumps charge into the integrator and the loop settles where the ripple's own sense charge cancels it. The demodulator joins the two sense plates in the dead clock, which halves that charge, and its gates swing only to one moderate-inversion Vgs above vcmi, so that the mismatch of their channel charge stays below the sense charge of the ripple. The injector has resistor tails, since transistor tails in weak inversion put 2qI of noise into the first stage's outputs (Design failures, ripple_loop).

The first stage's outputs are shorted while both phases are low. In the dead clock the opening choppers leave vg about 10 mV off while the output chopper has cut the first stage from the drivers, and the first stage used to integrate that error to about 150 mV between its outputs (at tt in the step bench, before the clamp) and dump it on the driver gates at the next edge. After the loop had removed the offset's ripple, that transient still left 8.2 mVpp in the settled periods after the 20 mV step at tt, and the clamp brings it to about 3 mVpp.

Rows of the loop in the CI run on 0047303, 8 samples at each corner where the row has samples:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| rrl_ripple_before, step.ripple_mv over the two periods before the step | at most 5 mVpp | 2.65 to 4.77 | 3.08 to 6.12 | 1.83 to 4.16 | 3.13 to 5.73 | missed at ss_cold and ff_hot, printed in signoff/pending |
| rrl_ripple_before_stretch, the same | at most 1 mVpp | | | | | missed at every corner, printed in signoff/pending |
| rrl_ripple_after, from 20 us after the step, edges and track starts left out | at most 5 mVpp | 3.76 to 7.14 | 4.88 to 8.56 | 4.49 to 7.39 | 4.74 to 8.44 | missed at every corner, printed in signoff/pending |
| rrl_sample_error, each track-end sample against its period's mean, before and after the step | at most 5 mV | 3.74 to 5.62 | 4.80 to 7.31 | 4.83 to 6.72 | 3.99 to 6.01 | missed at every corner, printed in signoff/pending |
| rrl_ratio, successive half-period amplitudes after reset, 0.5 uA planted, nominal devices | 0.05 to 0.9 | 0.45 to 0.57 | 0.48 to 0.66 | 0.38 to 0.63 | 0.29 to 0.49 | met |
| rrl_converge, chopping ripple within 5 mVpp after settle falls, same runs | at most 40 us | 28.1 | 28.1 | 28.1 | 28.1 | met |
| rrl_range, the injector's correction at each end of the integrator's swing | at least 2 uA | 4.58 | 3.73 | 3.37 | 5.25 | met |
| rrl_noise_*, input noise at 250 kHz against the figure before the loop (16.05, 15.41, 19.74 and 19.19 nV/rtHz) | at most 5% more | 16.18 | 15.49 | 19.98 | 19.53 | met |

Since the input chopper is open in the fast window, the start-up bench's 20 mV reaches the output only when the input chopper closes, 24.1 us after settle falls. In the CI run on 0047303 the start-up time (the locked startup row, at most 100 us) reads 37.26 us at every corner against 13.26 us in the CI run on 11cf230, rrl_converge reads 28.13 us at every corner, and rrl_ratio reads 0.45 to 0.57 at tt, 0.48 to 0.66 at ss_cold, 0.38 to 0.63 at ss_hot and 0.29 to 0.49 at ff_hot, now from the first period after release.

The step bench also prints chopping_ripple_after_mv, the part of the output that changes sign from ph1 to ph2, read at the same places in both halves of each period after the step. It read 0.07 to 1.88 mVpp over the 8 samples at the four corners in the CI run on 11cf230, before plate_join, when what rrl_ripple_after and rrl_sample_error missed was the chopper-edge transient alone, and reads 0.91 to 6.41 mVpp in the CI run on 0047303, where the loop's floor under mismatch (rrl_sample_difference, below) adds to that transient. The transient is alike in both phases and in proportion to the output: the dip after each edge, which the main loop recovers with its time constant of about 0.8 us, and the ADC's kickback at each track start. Three attempts on that transient are recorded (Design failures, ota). The next step of the plan, a faster main loop, shortens both. The period average, which rrl_sample_error compares each sample with, also holds the feedback chopper's reconnection spikes, in which the output falls most of the way to zero for a few ns, and which pull the average about 3 mV below the samples at 0.4 V of output.

The supply current at tt is 186.9 uA against 184.1 uA before the loop. The integrator draws 16 uA and its gate level 1 uA, while the injector takes its tail current out of the first-stage loads, whose drivers follow them and draw less. The gain of the period averages fell from 20.143 to 19.922 at tt, since the clamp removed the transient that had raised it (20.133 without the clamp and 19.923 with it, in `signoff sim` of the step bench at tt with nominal devices). In the crossings a reversal of the taps from +40 to −40 mV reads a gain of 19.82 at ss_hot and 19.90 at ff, 1.62 V, 105 C, resistors low, and leaves 9.74 and 7.80 mVpp of ripple from 20 us later, of which the chopping ripple is 1.39 and 2.30 mVpp (CI run on 0047303); the transient above at twice the output accounts for the rest.

### Single samples through reset

A load current is always present, and moving, when a user resets the amplifier. While rrl_fast is high the input chopper is therefore open and plate_join joins the two Cin input plates, so the loop converges on the amplifier's own offset and the output reads zero, and the output and feedback choppers keep chopping so the loop sees its normal operating point. Both input phases are low whenever the plates are joined, with one clock of break on either side, because joining the plates through the input chopper itself would drive the taps' current through the gates and leave their mismatch as a new offset. When the input chopper closes, 24.1 us after settle falls, the output steps to the input, and the demodulator is held in its dead state with its sense plates joined for two more periods, until that step has settled. Otherwise the step's sense charge would stay on the slow integrating capacitors as a false offset and leave a chopping ripple that decays over about 0.7 ms. The fast window is 6 periods, so the input arrives four periods before the rows' windows open 40 us after settle falls.

Rows of the single samples in the CI run on 0047303, with the chopper, input_pair and cap_array extracted and the other cells simulated from their schematics. The sine through reset runs in signoff/single_samples.toml, the other rows in signoff/meiro_chop.toml.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| sine_reset_sinad, single track-end samples of a ±40 mV sine at 39.06 kHz running through the release of rst_n, 128 periods from 40 us after settle falls, nominal devices | at least 66 dB | 71.76 | 71.38 | 69.27 | 71.40 | met |
| the same runs' period means (sine_reset.sinad_db, printed), dB | | 93.43 | 82.66 | 73.35 | 87.27 | |
| the same runs' alternation between ph1 and ph2 (sine_reset.alternation_mv, printed), mV | | 0.136 | 0.135 | 0.100 | 0.128 | |
| the same runs' gain of the single samples at the tone (sine_reset.gain_single, printed) | | 19.773 | 19.674 | 19.510 | 19.796 | |
| rrl_sample_difference, ph1 minus ph2 sample averaged over the two periods before the step and over the settled periods after it, 8 samples | at most 0.5 mV | 2.03 to 4.99 | 2.69 to 6.38 | 1.32 to 4.15 | 2.32 to 5.66 | missed at every corner, printed in signoff/pending |
| rrl_converge_full_scale, the start-up bench with 40 mV held through reset | at most 40 us | 28.13 | | 32.13 | | met |
| rrl_ripple_full_scale, the chopping ripple of the last two periods of the same runs | at most 5 mVpp | 0.18 | | 0.14 | | met |

The same sine through reset read 47.2 dB at tt before the input chopper was opened in the fast window, and 58.1 dB with it opened but without the demodulator's hold (`signoff sim` of the sine_reset bench at tt, Design failures, ripple_loop). Under mismatch the single samples of a period differ by the sample difference above, which the sine bench, run with nominal devices, does not see. A difference d between the two samples is a tone at half the sample rate of d/2, which caps a full-scale sine's single-sample SINAD at about 20 log10(566 mV / (d/2)), so the worst 4.99 mV at tt gives 47.1 dB and 6.38 mV at ss_cold 45.0 dB. The means of a period's two samples cancel it, and the datasheet gives both. The sample difference is set by the integrator's input offset and finite gain, and after the step also by the step's own sense charge on the slow integrating capacitors (0.64 mV at tt with nominal devices). It rose with plate_join: the same 8 samples at tt read 0.65 to 1.92 mVpp of ripple before the step on 99a8467 (`signoff sim` of the step bench at tt) and 2.65 to 4.77 mVpp in the CI run on 0047303, and the cause is open. Three attempts at the difference and three at the ripple before the step are recorded (Design failures, ripple_loop), and both rows stay in signoff/pending.

### Model

The model (model/meiro_chop_model.py) writes offset, gain error and noise as sums of terms whose parameters come from block simulations at the same corner. model/run_model.py runs those simulations as the command bench model, through the netlists that signoff supplies, with the drawn cells extracted. benches/model_stage.spice holds the first stage (input_pair, ota, cmfb and bias) with the phases held and gives the gate-referred `.noise` of the pair, loads and tail, the OTA's open-loop gain and unity-gain frequency, gm1 and the OTA's raw offset. benches/model_input.spice holds the sense lines, both choppers and the cap_array, and gives Cin, Cfb, the line resistance and the noise of the lines and choppers. benches/model_edges.spice is a 5 us transient of the chopper edges into the input pair, which gives the charge that the edges inject and the input's average current. Cp is the wiring of the extracted cap_array and input_pair at the virtual ground plus the pair's gate capacitance. The model also runs benches/noise.spice, the transistor estimate that model_agreement compares it with.

| Figure, model bench in the CI run on 11cf230 (model, drawn cells extracted) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cin/Cfb of the extracted cap_array | 20.037 | 20.033 | 20.033 | 20.041 |
| Cp, fF | 891 | 913 | 851 | 846 |
| Attenuation (Cin + Cfb + Cp)/Cin | 1.135 | 1.128 | 1.122 | 1.141 |
| Input-referred noise at 250 kHz of the pair, loads, choppers and sense lines, nV/rtHz | 10.0, 11.6, 2.25, 2.57 | 9.28, 10.9, 4.06, 2.56 | 12.0, 14.1, 4.17, 3.52 | 12.1, 14.0, 1.99, 2.94 |
| Noise floor at 250 kHz, model (vn_nv), nV/rtHz | 15.82 | 15.20 | 19.50 | 18.93 |
| Transistor estimate, `.noise` of the whole amplifier, nV/rtHz | 15.99 | 15.30 | 19.77 | 19.32 |
| Flicker corner of the held first stage, kHz | 34.6 | 34.8 | 24.1 | 26.4 |
| Noise in 40 kHz after period averaging, uV rms | 3.09 | 2.97 | 3.82 | 3.71 |
| Dynamic range, dB | 79.23 | 79.58 | 77.39 | 77.65 |
| OTA open-loop gain, dB | 90.25 | 89.04 | 84.24 | 89.78 |
| Choppers' edge charge, input's current through the lines, finite loop gain, % of gain | +0.45, −0.22, −0.07 | +0.29, −0.26, −0.08 | +0.24, −0.36, −0.14 | +0.45, −0.20, −0.07 |
| Gain, model | 20.070 | 20.023 | 19.982 | 20.078 |
| Gain, step bench, nominal devices (function) | 19.922 | 19.863 | 19.829 | 19.944 |
| Input's average current, model and step bench, nA | 108, 108 | 121, 121 | 121, 121 | 95, 96 |
| Offset of the chopper edges, nominal devices, uV | −1.54 | −1.45 | −1.43 | −1.69 |
| Ripple-reduction loop's share of the ripple removed a half period, fast and slow | 0.44, 0.0026 | 0.38, 0.0023 | 0.35, 0.0021 | 0.50, 0.0028 |
| Injector's gm4, uS, and the integrator's DC gain | 7.25, 108 | 6.73, 110 | 6.18, 103 | 7.60, 100 |

Both noise figures are estimates, since ngspice has no periodic noise analysis. The model's floor is the sum of the blocks' densities at 250 kHz, where the held amplifier sees the white and flicker sources that chopping moves to baseband. For the dynamic range it adds the first stage's flicker noise folded down from the odd harmonics of 250 kHz and weights the band by the sinc response of the period average. The first stage's flicker corner is 24 to 35 kHz, above the 10 kHz that the plan aimed at, and its folded part adds 5.3 to 5.8 nV/rtHz at 250 kHz. The floor still holds 30 nV/rtHz at every corner.

The settled gain at tt of about 20.09, read just before a chopper edge, is the capacitor ratio of 20.037 (+0.18%) raised by the charge that the choppers inject at each edge in proportion to the signal (+0.45%), and lowered by the input's average current through the 200 Ohm sense lines (−0.22%) and by the finite loop gain (−0.07%), which gives 20.070. The edge charge is thus the largest term. The period-averaged gain of 19.922 also holds the feedback chopper's reconnection spikes and the transient that each edge leaves at the output, which the model leaves out because its feedback chopper is driven from ideal sources, so the model reads 0.74% above the step bench at tt. Over the four corners the model lies +0.67% (ff_hot) to +0.81% (ss_cold) above the step bench. The model's noise leaves out the ripple-reduction loop, whose injector adds about 1.7% to the transistor estimate at tt.

The model's ripple is the triangle of the OTA's raw offset, gm1 times the raw offset times the half period over the Miller capacitance (ripple_open_mv), taken through the ripple-reduction loop: it shrinks by (1 − a) in each of the 16 half periods of the fast window, and then rests on the floor that the integrator's offset and finite gain leave between its virtual grounds, about one such offset of output ripple (ripple_mv). With nominal devices both offsets are zero, so the model reads 1.6e-10 mV at tt against 0.09 mV of the step bench's ripple_mv in the same run, which comes from the small spikes at the chopper edges. Over 30 mismatch samples at tt (`make model-records` on 11cf230) the model gives 0.02 to 2.19 mVpp, against 0.65 to 1.92 mVpp over the step bench's 8 samples at tt in the CI run on 11cf230, and 0.21 to 96.9 mVpp without the loop, against 5.3 to 55.1 mVpp in the CI run on fcfb7fe before it. The same model run gives a residual offset of −9.98 to +5.70 uV (standard deviation 3.4 uV) from the chopper edges, against 0.83 to 9.90 uV in the offset bench's 8 samples at tt in the CI run on 11cf230. Each block deck draws its own mismatch, so a model sample is not the circuit of the step or offset bench sample with the same number, and only the spreads compare.

`make model-records` also writes the records that are too long for CI: the input-referred noise spectrum from 1 Hz to 1 MHz and the transfer function to 250 kHz at tt, and the offsets and ripples of the 30 samples, under build/model/. doc/plot_model.py draws them.

![Input-referred noise, model](doc/model_noise.png)

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| inp, inn | input | 0.6 to 1.2 V common mode, ±40 mV | Kelvin taps of the shunt, inp on the rail side |
| outp, outn | output | vdd/2 common mode, ±0.8 V differential at full scale, ±0.9 V at the ADC's hold instant | ADC sampling input |
| ibias | input | 10 uA into the pin | reference current |
| ph1, ph2, settle | input | vdd logic | from chop_clock |
| input_ph1, input_ph2, input_join | input | vdd logic | input chopper's phases and the join of the input plates, from chop_clock |
| rrl_clear, rrl_fast, demod_ph1, demod_ph2 | input | vdd logic | clear, fast window and demodulator phases of the ripple-reduction loop, from chop_clock |

| chop_clock port | Direction | Use |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, low active, released through two flip-flops |
| ph1 | output | high for counts 1 to 31 of every 64 in chopping, high in settle |
| ph2 | output | high for counts 33 to 63 in chopping, high in settle |
| settle | output | high in reset and for the first 64 clocks after it |
| track | output | ADC track window, high for counts 23 to 30 and 55 to 62 in chopping, low in reset and settle |
| rrl_clear | output | high in reset and until the end of the settle sequence that follows it |
| rrl_fast | output | high in reset and for the first 6 chopping periods after settle falls (FAST_PERIODS), then low until the next reset |
| input_ph1, input_ph2 | output | as ph1 and ph2, but both low from the dead clock after settle falls until rrl_fast has fallen |
| input_join | output | high from the first ph1 after settle falls until rrl_fast falls, one clock apart from the input phases on either side |
| demod_ph1, demod_ph2 | output | as ph1 and ph2, but both low for the two chopping periods after rrl_fast falls (HOLD_PERIODS) |

While settle is high both phases are high, so the choppers join their pairs of nodes and the reset switches hold the virtual grounds at vcmi. Every capacitor then holds no differential charge when the loop closes. Settle falls first, both phases stay high for one more clock, then both are low for one clock, and ph1 rises on the next clock.

The ADC tracks while track is high and holds at its falling edge, one clock before the phase falls and 1.875 us after the chopper edge, so the kickback of its sampling capacitors has 500 ns to settle and the chopper-edge transient has decayed to a few millivolts. Each chopping period thus gives two samples (500 kS/s) at the same place in ph1 and ph2. The ripple-reduction loop removes most of the triangular ripple of the OTA's offset, so single samples can be used, and the mean of a period's two samples cancels what is left of it. The chopper-edge residual has the same sign in both phases and stays in both as a gain error of the samples.

While rrl_fast is high the input chopper is open and plate_join joins the two Cin input plates, so the ripple-reduction loop converges on the offset alone, whatever the taps carry, and the output reads zero. The input chopper closes 24.1 us after settle falls, the output steps to the input, and the demodulator stays in its dead state for two more periods while that step settles, so that the loop does not take the step's sense charge for an offset. The samples of the first 10 chopping periods after settle falls (40 us, 11 periods from the release of rst_n) must be discarded, as the rows do.

rst_n must be held low until the core rail is stable, and pulsed low again after any change of the rail of more than about 50 mV. The input capacitors couple most of a rail step onto the virtual grounds, which return to vcmi only through the pseudo-resistors (about 0.8 GOhm and 11 pF, some 9 ms), and the input pair has no headroom for that at 1.62 V. One settle sequence of 4 us restores the operating point. The rail_move bench moves the rail from 0.6 to 1.2 V, pulses rst_n and checks the gain.

## Blocks

| Cell | File | Contents |
|---|---|---|
| chopper | circuits/chopper.spice, layout/chopper.tcl | four LVT transmission gates with local inverters, straight in ph1 and crossed in ph2, placed at the input and at the feedback |
| cap_array | circuits/cap_array.spice, layout/cap_array.tcl | Cin of 20 units and Cfb of 1 unit a side, cap_mim_m3_1 units of 0.5 pF, top plates on the virtual grounds |
| input_bias | circuits/input_bias.spice | replica-biased NMOS pseudo-resistors from each virtual ground to vcmi, and the reset switches |
| input_pair | circuits/input_pair.spice | pfet_01v8 pair in its own n-well tied to the common source, with dummies |
| ota | circuits/ota.spice | cascoded PMOS tail, NMOS first-stage loads with their own common mode, the output chopper, a switch that shorts the first stage's outputs in the dead clock, NMOS second stage with PMOS loads, Miller capacitors and zero resistors |
| ripple_loop | circuits/ripple_loop.spice | sense capacitors from the outputs, the demodulator with its low-swing gate drive and the dead-clock switch that joins the sense plates, and the two cells below |
| rrl_integrator | circuits/rrl_integrator.spice | PMOS-input integrator with NMOS loads on their own common mode, pseudo-resistors from its inputs to vcmi, fast capacitors always in, slow capacitors switched in when rrl_fast falls, and the clear |
| rrl_injector | circuits/rrl_injector.spice | NMOS pair with resistor tails and a degeneration resistor, sinking the correction from d_p and d_n |
| cmfb | circuits/cmfb.spice | continuous-time CMFB amplifier sensing the outputs through 4 MOhm and comparing with vdd/2 |
| bias | circuits/bias.spice | NMOS mirror from the 10 uA reference, tail and cascode gates, the pseudo-resistor current, and vcmi from a replica of the pair and tail |
| meiro_chop | circuits/meiro_chop.spice | the top level, instances only |
| chop_clock | rtl/chop_clock.sv, flow/chop_clock/ | divide-by-64 counter with one clock of dead time, the settle sequence, the ADC track window and the ripple-reduction loop's clear and fast window, and its flow on sky130_fd_sc_hd |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| step | benches/step.spice, post benches/post_step.py | gain, settle_us, ripple_mv, ripple_after_mv, sample_error_mv, chopping_ripple_after_mv, sample_difference_mv, idd_ua, adc_gain, tail_ua, headroom_mv (tail, cascode, each pair side, loads), iin_p_na, iin_n_na, tap_step_mv and tap_step_error_pct, and from the two periods before the step the offset bench's vos_uv, adc_offset_uv and adc_deviation_mv at 0.9 V; with vstart and vstep set, the reversal in the crossings, which prints no offset |
| offset | command benches/run_offset.py, deck benches/offset.spice run once for each common mode in its own ngspice process, post benches/post_offset.py | vos_uv at 0.6 and 1.2 V, dvos_uv, adc_offset_uv and adc_deviation_mv at each common mode; 0.9 V is the step bench's transient, which is the same up to the step |
| noise | benches/noise.spice | vn_nv at 250 kHz, with the operating point of its DC fixture |
| loop | benches/loop.spice | pm_diff_deg, pm_cm_deg and the OTA's open-loop gain ota_gain_db in each held phase, with the operating point of its DC fixture |
| unequal_lines | benches/unequal_lines.spice, post benches/post_unequal_lines.py | vos_uv at 0.9 V with 200 Ohm on the inp line and 1 kOhm on the inn line |
| startup | benches/startup.spice, post benches/post_startup.py | t_us, vg_release_mv, out_reset_mv, tap_mv, rrl_ratio, rrl_converge_us and chopping_ripple_settled_mv; with ioffset set, a planted offset current between the first stage's outputs, and with vin set, another tap voltage |
| rrl_range | benches/rrl_range.spice | range_ua of the injector at each end of the integrator's swing, gm4_us, vint_swing_v |
| rail_move | benches/rail_move.spice, post benches/post_step.py | gain after a rail change and a new reset |
| vg_dc | benches/vg_dc.spice | vg_diff_mv, r_path_gohm |
| chopper_ron | benches/chopper_ron.spice | ron_ohm at 0.6, 0.9 and 1.2 V |
| cap_ratio | benches/cap_ratio.spice | ratio of each side, side_mismatch_pct, and the four capacitances in pF |
| pair_offset | benches/pair_offset.spice | vos_mv of the input pair with its drains held level |
| sinad | benches/sinad.spice, post benches/post_sinad.py | sinad_db of the period means and sinad_single_db, at ss_cold outside CI |
| sine_reset | benches/sine_reset.spice, post benches/post_sine_reset.py | sinad_single_db, sinad_db, gain_single, alternation_mv and tap_peak_mv of a sine that runs through the reset |
| rejection | benches/rejection.spice, post benches/post_rejection.py | psrr_db and rail_rejection_db with the output at each tone, at tt outside CI |
| model | command model/run_model.py, decks benches/model_stage.spice, model_input.spice, model_edges.spice, model_rrl.spice and noise.spice | vn_nv with its terms, noise_err_pct, dr_db, gain with its terms, vos_uv, ripple_open_mv, the loop's rates and ripple_mv |
| logic | command benches/logic.sh, testbenches rtl/chop_clock_tb.sv (against rtl/chop_clock_reference.sv) and rtl/chop_clock_reset_tb.sv in Icarus | failures, checked, unknowns |
| flow | command benches/flow.sh, flow/chop_clock/, parser benches/flow_figures.py | setup_slack_ns, hold_slack_ns, violations |

The transient benches drive the amplifier from a core rail through a 1 mOhm metal4 shunt (sky130_fd_pr__res_generic_m4, 1.0001 mOhm at tt, 1.0452 at ss_cold, 1.4547 at ss_hot and 1.0702 at ff_hot in the kit's model), with 200 Ohm and 0.5 pF on each sense line (res_generic_m1 of 1 um by 1550 um, which reads 200 Ohm at tt, 217 Ohm at ss_cold, 296 Ohm at ss_hot and 206 Ohm at ff_hot), and load each output with a 1 pF MIM sampling capacitor through a kit transmission gate that tracks while chop_clock's track output is high and is returned to vdd/2 between tracks (benches/environment.spice). Each bench names the voltage that it wants at the taps, not a current: a set voltage across a replica of the shunt (the same model and size, so the same corner and temperature) draws a current that a current-controlled source copies into the load, so the taps see the named voltage at every corner (20.000 mV for the step at tt and at ss_hot, where a fixed 20 A would give 29.1 mV). The step bench prints the tap step it saw and its distance from the set step, which the row tap_step holds within 2%. The gate's complement comes from a sky130_fd_sc_hd__inv_2 cell in the bench's ADC input. The 16 MHz clock has 1 ns edges, drawn by a digital oscillator through a DAC bridge, whose corners cost fewer time points than those of a pulse source (a sixth less time for a step run at tt, with the same figures), and the divider runs through d_cosim and Verilator, with its outputs buffered by sky130_fd_sc_hd__buf_2 cells (benches/clock.spice). Period averages are taken over whole chopping periods from a ph1 rising edge. The gain is the change of the period-averaged output over the change of the period-averaged differential at the shunt's Kelvin taps. A track-end sample is outp − outn where track falls through half the supply. adc_gain takes the mean of the track-end samples of the two baseline and the two final periods in place of the period averages, over the same tap change, and adc_offset_uv takes the mean of the four track-end samples of the offset window, divided by 20. A post refuses a record in which track does not fall exactly twice in every period that it reads, and the offset post one in which ph1 or ph2 is low while settle is high, since chop_clock holds both high through reset and settle (the first 10 ns after settle rises, where the phases rise behind it, are left out). The offset bench runs each common mode in its own ngspice process, with the same header and so the same mismatch draws: a second run after alterparam and reset in one process starts the cosimulated divider with its last state, and the phases that were high at the end of the first run then stay low through the reset and settle of the second.

ripple_mv is the peak-to-peak output over the two periods before the step, leaving out the 200 ns after each track start (the ADC's kickback). ripple_after_mv is the same over every whole period that starts at least 20 us after the step, and also leaves out each chopper edge, from 50 ns before the dead clock to 250 ns after it, where the feedback chopper reconnecting Cfb pulls the output most of the way to zero for a few ns. sample_error_mv is the largest distance of a single track-end sample from the mean of the output over its own period, over the two periods before the step and the last two after it. sample_difference_mv is the ph1 track-end sample less the ph2 one, averaged over the two periods before the step and, apart, over the periods of ripple_after_mv, and the larger of the two magnitudes. The start-up post reads the ripple-reduction loop from its half-period means: the signed amplitude of each half period is its mean against its two neighbours, rrl_ratio is the ratio of each amplitude to the one before, from the second period after settle falls while both amplitudes are above 1 mV (so a change of sign reads negative). rrl_converge_us is the time from the release of settle to the start of the period from which the chopping ripple stays within 5 mVpp, and a ripple that never settles reads the whole record after release. chopping_ripple_settled_mv is the chopping ripple over the last two periods of the run. The chopping ripple is the peak-to-peak of the part of the output that changes sign from ph1 to ph2, read at the same places in both halves of a period away from the edges and track starts, so that the chopper-edge transient of a held input, alike in both phases, drops out.

The sinad bench drives a sine of 40.5 mV peak at the taps, 15 cycles in 128 chopping periods (29.3 kHz), so the record is coherent. Its post takes 128 whole periods from 40 us after settle falls, once the ripple-reduction loop has left its fast window, and computes the SINAD of the means of each period's two samples and of the single samples, with DC left out. The bench sits in sweeps/meiro_chop_sweeps.toml, which CI does not read, and `make sinad` runs it at ss_cold.

The sine_reset bench drives a sine of 40 mV peak at the taps, 20 cycles in 128 chopping periods (39.06 kHz), from t = 0, so the signal is already moving when rst_n is released and through the ripple-reduction loop's fast window. Its post reads the same 128 periods from 40 us after settle falls, and the record ends 0.3 us after the last of them (557.5 us). sinad_single_db is the SINAD of the 256 single track-end samples and sinad_db that of the means of each period's two samples, with DC left out. gain_single is the tone's amplitude in the single samples over its amplitude in the tap voltage read at the same track ends, negative if inverted, and tap_peak_mv is the latter. alternation_mv is half the mean of the ph1 sample less the ph2 sample of each period, which is the signed amplitude of the single samples' component at half their rate, since a coherent tone adds nothing there.

The logic testbench runs chop_clock for 4096 clocks of 62.5 ns beside a reference model that counts clocks from the release of rst_n and looks each output up in a table of the chopping period. Resets are asserted at random clocks and at random points within a clock, from a fixed seed, in settle, in the release sequence and in chopping. At every clock it compares all eleven outputs with the model, and checks that ph1 and ph2 are never high together in chopping, that each phase edge has exactly one clock with both low, the two clocks of the reset synchronizer, the release sequence and the track window. It also checks that input_join is never high with an input phase, that the input plates never float for more than the one clock of break on either side of the join, that input_join rises with ph1 and falls with rrl_fast, and that the demodulator's phases are low for exactly two periods after rrl_fast falls and follow ph1 and ph2 elsewhere. The reset test counts the outputs that are X or Z at any clock edge after rst_n is first asserted.

The flow script runs the stock OpenROAD flow on sky130_fd_sc_hd with two threads, repairing at the slow and fast corners (sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95) with a hold margin of 0.2 ns, and builds its clock tree with the repair moved after the tree (flow/chop_clock/post_cts.tcl). Every run's output stays under the bench's run folder. OpenRCX then extracts the routed design with the kit's maximum and minimum rules, and OpenSTA times it at each Liberty corner alone with a derate of 0.95 early and 1.05 late. The constraints (flow/chop_clock/chop_clock.sdc) give the 16 MHz clock 0.25 ns of uncertainty, bound the asynchronous rst_n by a 10 ns maximum delay, and budget 12.5 ns and 10 fF for the outputs, which drive sky130_fd_sc_hd__buf_2 cells. The two Liberty corners lie outside the IP's 1.62 V and 0 C, on the pessimistic side. In the flow bench of the CI run on 11cf230 the least setup slack is that of the rst_n bound (9.989 ns at the fast corner) and the least hold slack 0.178 ns at the fast corner. In a `signoff sim` of the flow bench on the same RTL (the working tree of 6377b49) the outputs keep 47.4 ns (rrl_fast) and the recovery of the registers from the synchronized reset 59.6 ns at the slow corner, and the least hold path runs from rrl_fast to the first bit of its period counter: it is met, though under the 0.2 ns margin to which the flow repairs. The routed divider has 113 cells and 1,116 um2 of cell area, against 76 cells and 719 um2 before the ripple-reduction loop's outputs were added. The stock flow's `make lvs` fails as installed, so the flow stops at the final GDS and no LVS of the divider is run.

The noise and loop benches hold the phases, which leaves the loop with no DC feedback. Both carry a bench-only DC fixture, a noiseless resistor of about 20 times the virtual-ground path resistance across each Cfb in series with a level of vcmi − vdd/2, and both print its operating point, which rows of the configuration bound. With the phases held the demodulator does not rectify and the ripple-reduction loop's integrator has no DC path either, so both benches also hold vint with a second bench-only fixture: a noiseless 100 MOhm across each integrating capacitor (over 1000 times its impedance at 250 kHz) in series with the integrator's output common mode over vcmi, which they print as op_rrl_level_v. The injector keeps its own noise in the estimate.

Run time of each run at tt in the CI run on 0047303, from the start of the run to its end, with one thread a run and eight or nine runs at a time on the 8-core machine, the three drawn cells extracted (step, startup, rail_move and unequal_lines with nominal devices, offset sample 1):

| Bench | Run time (s) |
|---|---|
| step (86 us) | 337 |
| offset (two transients of 70 us) | 298 |
| startup (160 us) | 326 |
| rail_move (116 us) | 326 |
| unequal_lines (78 us) | 220 |
| sine_reset (557.5 us, signoff/single_samples.toml) | 1,823 |

The same runs took 108, 211, 159, 141 and 92 s in the CI run on 11cf230 on another machine. A step run alone, one ngspice process on a quiet machine, took 121 s on the day of the CI run on 0047303 against 82 s on the day of the tool notes' figures, so this machine's speed varies by half between days, and eight runs at once take about 2.7 times as long as one alone.

Three changes cut the simulated work. The offset bench runs 0.6 and 1.2 V only, because its 0.9 V transient is the step bench's up to the step: the records of both benches at tt, samples 1 and 2, are identical point for point up to 70 us, and the step bench prints the same vos_uv, adc_offset_uv and adc_deviation_mv for 0.9 V (0.31273 and 1.22857 uV from both posts). The bench clock comes from a digital oscillator through a DAC bridge with the pulse source's 1 ns edges, which takes a step run at tt from 147 to 122 s, run side by side (28,502 time points against 49,059). Over the 9 runs of the step bench at tt every figure moved by less than 0.02 mV, 0.001 V/V or 0.3 ns, and the start-up bench at tt read the same t_us (37.262 us), rrl_converge_us (28.125 us) and rrl_ratio (0.447 to 0.570) with both clocks (`signoff sim` of each bench on 6616161 and on the change). A time-step limit of 20 ns in place of 10 ns took 9% fewer time points with the new clock and no less time, so it is not used, and a start-up record of 124 us in place of 160 us was dropped, because rrl_ripple_full_scale, read over the record's last two periods, moved from 0.25 to 2.31 mVpp at tt. The sine through reset runs in signoff/single_samples.toml, because the main configuration starts the project's rows after every locked row, so its four longest runs would start last.

.ci/run shares the cores by `signoff run -j` alone and never by priority, so no run can starve whatever the load. Three eighths of the cores (three of eight) run signoff/single_samples.toml, then the crossings, the tests and the three cells' configurations in turn, and the rest run the main configuration. In the CI run on 0047303, in a clean clone with an empty HOME on the 8-core machine, .ci/run took 5,947 s (99 min) of wall time and 38,806 s of user CPU time. signoff/meiro_chop.toml took 5,915 s at `-j 5` (5,176 s of rows and 738 s of planted faults), signoff/single_samples.toml 3,269 s at `-j 3`, the crossings 1,814 s, the tests 150 s and the cells' configurations 29, 10 and 19 s. In the CI run on 409f7fb, on the same machine on another day with the same simulated transients, .ci/run took 3,279 s (55 min) of wall time and 18,969 s of user CPU time, signoff/meiro_chop.toml 3,253 s (703 s of them planted faults), signoff/single_samples.toml 1,431 s, the crossings 914 s and the tests 139 s. This machine's speed varies by half between days, so the two runs' times measure no change of the project. The CI run on 6616161, before these changes, did not finish within the 120 minutes of CI. The main configuration is the longest part, and CI on a slower day or on fewer cores can exceed its limit; the cut of a third that the next work asks for is not yet reached.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, which must then fail the named row or check.

| Fault | Slip | Kind | Caught by, in the CI run on 0047303 |
|---|---|---|---|
| tests/faults/feedback_phases_swapped.patch | the feedback chopper's phases swapped | circuit | function_tt, 0.053 V/V |
| tests/faults/demodulator_phases_swapped.patch | the demodulator's phases swapped at the ripple-reduction loop's instance, so it runs in antiphase | circuit | rrl_converge, 140.9 us at the four corners with 0.5 uA planted (the whole record after release) |
| tests/faults/first_stage_loads_short.patch | the first-stage loads written with l 1.13 in place of 11.3 | circuit, a figure of the model | model_noise, 33.05 to 38.65 nV/rtHz at the four corners |
| tests/faults/cap_array_n_straps_shifted.patch | the top row of Cin_n units left unconnected | layout | LVS in signoff/cap_array.toml |
| tests/faults/ph2_dead_time_removed.patch | ph2 rising on the clock on which ph1 falls | logic | logic_failures, 285 |
| tests/faults/track_not_reset.patch | track left out of the reset | logic | logic_reset_unknowns, 12 |
| tests/faults/join_break_removed.patch | input_join rising on the clock on which the input phases fall, so the break clock is gone | logic | logic_failures, 50 |
| tests/faults/plate_join_gates_swapped.patch | plate_join's two gate lines exchanged, so the input plates are joined outside the fast window | circuit | function_tt, 18.438 V/V |

## Layout

Drawn cells are built by Magic Tcl scripts in layout/ from the kit's device generators (`make layout`, which writes GDS and .mag files under build/layout). The main configuration simulates each drawn cell from its extracted netlist, and each drawn cell has its own configuration of kind analog with DRC, LVS and one row on the cell alone.

| Cell | Script | Configuration | Row |
|---|---|---|---|
| cap_array | layout/cap_array.tcl | signoff/cap_array.toml | Cin/Cfb of each side, 19.94 to 20.06 (20 within 0.3%), 8 samples at tt, ss_hot and ff_hot (benches/cap_ratio.spice) |
| chopper | layout/chopper.tcl | signoff/chopper.toml | on-resistance of one gate at 0.6, 0.9 and 1.2 V, at most 1000 Ohm, at tt, ss_hot and ff_hot (benches/chopper_ron.spice) |
| input_pair | layout/input_pair.tcl | signoff/input_pair.toml | input offset with the drains held level and a 40 uA tail, within 3 mV, 8 samples at tt, ss_hot and ff_hot (benches/pair_offset.spice) |

The cap_array is a grid of 5 rows and 9 columns of 15.66 um MIM units inside a ring of dummy units, 28,200 um2 in all. The Cin_p and Cin_n units take alternate pairs of columns (P N N P, then N P P N), and the centre column holds Cfb_p above the middle and Cfb_n below it, between dummies. Both sides therefore have their centroid at the centre of the array. The n units are turned by 180 degrees, so the n side with its wiring is the point image of the p side and both virtual grounds see the same wiring. Each column joins its top plates and its bottom plates on metal4, the top plates of each side reach a metal5 bus next to the array (north for p, south for n) and the bottom plates a metal5 bus outside it. The feedback bottom plates leave under the array on metal2, which the bottom plates shield from the virtual grounds. Every dummy has both plates on vss.

| Port | Layer | Place |
|---|---|---|
| vg_p, cin_p | metal5 | east and west ends of the north buses |
| vg_n, cin_n | metal5 | west and east ends of the south buses |
| fb_p, fb_n | metal2 | north and south edges, centre column |
| vss | metal4 | south-west corner of the dummy ring |

Magic's extraction rules for the kit add about 22 fF between the plates of every MIM unit on top of the device itself (metal4 over metal3 in the cap area), and the units inside a column pick up about 1 fF more from their neighbours and straps than the lone feedback units do. The extracted ratio is therefore 20.02 to 20.04 rather than 20.00, with a worst case of 20.044 at ff_hot (sample 2) in `signoff run signoff/cap_array.toml` in the CI run on fcfb7fe, and the p and n sides agree within 0.08% in every sample of that run. The planted fault tests/faults/cap_array_n_straps_shifted.patch leaves the top row of Cin_n units unconnected and is caught by LVS.

![cap_array layout](doc/layout_cap_array.png)

The chopper is one cell for both the input and the feedback instance, 1,240 um2. Its nmos row lies below and its pmos row above a channel of metal2 buses, and both rows are mirrored about the centre line, so the b and yb half is the image of the a and ya half. Every transmission gate is split into 6 um fingers, each in its own guard ring (two fingers for each nfet, four for each pfet), with the straight gate of each half outermost and the crossed gate next to the centre. Each row ends in a dummy on its rail and then half of each local inverter at either end, so the phase lines couple alike into a and b. Within the channel a and b share one track, each in its own half, and metal3 lines at the ends join the nmos and pmos buses of each signal and carry ph1, ph2 and their complements to the pmos gates. In the netlist that Magic extracts from the cell the phase lines couple into a and into b within 0.01 fF, and a-ya and b-yb differ by 0.24 fF. The on-resistance of the extracted cell is at most 525 Ohm (ss_hot, 1.2 V) in `signoff run signoff/chopper.toml` in the CI run on fcfb7fe.

![chopper layout](doc/layout_chopper.png)

The input pair is one row of ten 50 um by 1 um PMOS fingers in a shared n-well, 1,200 um2. The eight active fingers run P N N P P N N P, so both sides have their centroid at the middle of the row, and a dummy finger with its gate, source and drain on cs closes each end. An n-tap strip on either side ties the well to cs. Every finger has its source on the left and its drain on the right, so the two sides see the same orientation. The gates leave at the top to metal2 buses (g_p and g_n), and the sources and drains at the bottom to three metal2 buses (cs, d_p and d_n). The row's offset reads -1.43 to 1.02 mV over the 8 samples at tt, ss_hot and ff_hot in `signoff run signoff/input_pair.toml` (extracted) in the CI run on fcfb7fe.

| Port | Layer | Place |
|---|---|---|
| g_p, g_n | metal2 | east ends of the two gate buses above the row |
| d_p, d_n, cs | metal2 | east ends of the three buses below the row |

![input_pair layout](doc/layout_input_pair.png)

The pictures are drawn by doc/plot_layout.py from the GDS that `make layout` writes. They show the wells, diffusion, poly, local interconnect, metal1 to metal5 and the MIM layer.

## Set-up and use

The project needs the sign-off command `signoff`, which judges every figure against the specification's locked rows in signoff/meiro_chop.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also uses ngspice 45 with vlnggen, Verilator, Magic, Icarus Verilog, the OpenROAD flow scripts ($FLOW_HOME) with OpenROAD, OpenSTA, Yosys and KLayout, GNU make and Python 3 with numpy, all found on the machine, and installs pytest, scipy and matplotlib from PyPI (requirements.txt) into a virtual environment under build/venv, which also sees the system's numpy, so an externally managed system Python needs no change. Where python3 has no venv module or no numpy, .ci/run installs Debian's python3-venv and python3-numpy.

On a fresh machine, these two commands do all of the set-up:

```
make step    # builds the divider's cosimulation library and runs the step bench at tt
make test    # makes build/venv, installs the Python packages there and runs the tests of the measurement scripts and the model
```

In a chip, chop_clock's outputs reach the amplifier's pins through output cells such as the sky130_fd_sc_hd__buf_2 cells that stand for them in every testbench. The characteristics hold with every output of chop_clock reaching the amplifier's pins together. input_ph1 and input_ph2 arriving later than ph1 and ph2 lower the gain, so the lines are routed with matched delays.

Longer records are make targets outside CI:

| Target | Does |
|---|---|
| `make model-records` | the model's noise spectrum, transfer function and offsets of 30 samples at tt, and their plots |
| `make sinad` | the full-scale sine at ss_cold |
| `make rejection` | supply and core rail rejection at tt, nominal and 8 samples |
| `make datasheet RUN="CI run on ..." VALUES=.../spec/values.csv` | the generated tables and plots of doc/datasheet.md from a sign-off run |

The whole sign-off is `signoff run signoff/meiro_chop.toml`, and CI (.ci/run) builds everything, draws the cells (`make layout`, which needs Magic), runs the sign-off of every configuration in signoff/, prints signoff/pending and runs `make test`. signoff/single_samples.toml holds the sine through reset, whose four runs are the longest of all, so that they start with the main configuration. About three eighths of the cores run it, then the crossings, the tests and the cells' configurations in turn, and the other cores run the main configuration, each `signoff run` with its own `-j`, so that no run waits on a priority. CI passes with the minimal environment `env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT bash .ci/run`, where the first python3 on PATH is the system's (the CI runs on 0047303 and 409f7fb), and prints each configuration's wall time and its own wall and CPU time at the end.
