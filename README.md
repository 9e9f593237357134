# meiro-chop

meiro-chop is a chopper-stabilized, capacitively coupled instrumentation amplifier on SKY130 for on-die power telemetry. It senses the millivolt drop across a metal shunt in a processor's core rail at 0.6 to 1.2 V, amplifies it by 20 and drives the sampling input of an ADC. It runs from 1.62 to 1.98 V at junction temperatures of 0 to 105 C, and holds its residual input offset within 50 uV without trim.

Chopping at 250 kHz moves the OTA's offset and flicker noise out of the 40 kHz signal band. The input chopper turns the shunt voltage into a square wave across the input capacitors Cin, the first stage amplifies it at the chopping frequency, and the output chopper between the two stages returns it to baseband, where the Miller second stage integrates it. The feedback chopper modulates the output again before the feedback capacitors Cfb, so the charges of Cin and Cfb cancel at the virtual ground in both phases and the gain is Cin/Cfb = 20.

```
 rail ── shunt 1 mOhm ──┬── 200 Ohm, 0.5 pF ── inp ─┐                 ┌──── feedback chopper (crossed) ◄───┐
                        └── 200 Ohm, 0.5 pF ── inn ─┤                 │                                     │
                                                    ▼                 ▼ Cfb 0.5 pF                          │
                                 input chopper (straight) ──► Cin 10 pF ──► vg_p/vg_n ──► input_pair ──► ota ──► outp/outn ──► ADC
                                                                               ▲                         ▲  ▲
                                                            input_bias (pseudo-resistors, reset)      cmfb  bias ◄── ibias 10 uA
 clk 16 MHz ──► chop_clock ──► buf_2 ──► ph1, ph2, settle ──► choppers, output chopper, reset switches
                                    └──► track ──► ADC track and hold
```

The transfer is outp − outn = +20 (inp − inn), with inp on the rail side of the shunt, so a load current gives a positive output step.

## Results

The figures below come from `signoff run signoff/meiro_chop.toml` on commit 31ad587, run by .ci/run in a clean clone. It simulates the whole amplifier at transistor level with the clock divider in ngspice through d_cosim. Every figure is from the schematic, since no block is drawn yet. Rows with samples hold the worst of 8 fixed-seed mismatch samples at each corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 105 C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Gain, nominal devices (function_tt, function) | 19.6 to 20.4 V/V | 20.17 | 19.86 | 20.22 | met |
| Gain, 8 samples (gain) | 19.6 to 20.4 V/V | 20.16 to 20.18 | 19.85 to 19.88 | 20.21 to 20.23 | met |
| Residual input offset at 0.6, 0.9 and 1.2 V, 8 samples (offset) | at most 50 uV | worst of all corners 21.4 uV (ss_cold sample 1) | | | met |
| Offset change from 0.6 to 1.2 V common mode, 8 samples (cmrr) | at most 60 uV | worst of all corners 2.3 uV (ss_cold sample 5) | | | met |
| Input noise at 250 kHz, estimate, 8 samples (noise) | at most 30 nV/rtHz | worst of all corners 17.4 (ff_hot sample 4), least 13.9 | | | met |
| Period-averaged settling to 1%, 8 samples (settling) | at most 20 us | 3.00 | 3.00 | 3.00 | met |
| Supply current (supply_current) | at most 450 uA | 183 | 174 | 190 | met at tt, the others for information |
| Phase margin, differential loop, 8 samples, both phases (phase_margin_diff) | at least 60 deg | worst 86.9 (ff_hot sample 5) | | | met |
| Phase margin, CMFB loop, 8 samples, both phases (phase_margin_cm) | at least 45 deg | worst 102.9 (ff_hot sample 4) | | | met |
| Start-up from the supply ramp (startup) | at most 100 us | worst 13.3 (ss_cold) | | | met |
| Output ripple, nominal devices (ripple, stretch) | at most 20 mV | 9e-6 | | | met; by symmetry, nominal devices give no ripple |
| Residual offset, stretch (offset_10uv) | at most 10 uV | worst 21.4 uV, 20 of 72 values above 10 | | | missed |
| Dynamic range (dynamic_range), model agreement (model_agreement) | | | | | not built (the model) |
| Logic bench and flow rows | | | | | not built |

Rows of the project's own configuration:

| Row | Limit | Worst | Status |
|---|---|---|---|
| chopper_ron, one chopper gate at 0.6, 0.9 and 1.2 V | at most 1000 Ohm | 746 Ohm at 0.9 V, ss_cold | met |
| vg_equilibrium, vg_p - vg_n with junction leakage, 8 samples | at most 1 mV | 0.30 mV (ff_hot sample 4) | met |
| vg_path_min, vg to vcmi path resistance, 8 samples | 0.3 to 3 GOhm | 0.66 to 0.93 GOhm | met |
| noise and loop fixtures, operating point, 8 samples | at most 0.2 V and 50 mV | 0.032 V and 5.5 mV (ff_hot) | met |
| release_vg, vg_p - vg_n left after release | at most 1 mV | 0.006 mV (ff_hot) | met |
| release_out, outp - outn 10 ns before settle falls | at most 5 mV | under 1e-9 mV | met |
| headroom, Vds beyond Vdsat of tail, cascode, pair and loads at ss_cold | at least 50 mV | 94 mV (cascode) | met |
| rail_move_gain, gain after a rail move and a new reset | 19.6 to 20.4 V/V | 19.92 (ss_cold) to 20.18 (ff_hot) | met |
| adc_gain, gain of the track-end samples, 8 samples | 19.6 to 20.4 V/V | 20.046 to 20.174 at tt, ss_cold and ff_hot, 19.18 at ss_hot with nominal devices | missed at ss_hot, with the gain row |
| adc_offset, offset of the track-end samples at 0.6, 0.9 and 1.2 V, 8 samples | at most 50 uV | 9.1 uV (ss_cold sample 2) | met at tt, ss_cold and ff_hot, ss_hot not yet run |

With nominal devices at tt the noise and loop benches read the same with and without their DC fixture (`signoff sim` at tt, `--samples 0`, the fixture's lines removed in a scratch copy of each deck): 14.453 nV/rtHz in both, a differential margin of 88.274 and 88.278 degrees, and a CMFB margin of 105.05 degrees in both.

![Step response at tt](doc/step_tt.png)

The plot (doc/plot_step.py, from the tt record of the same run) shows the output and its period averages around the step. The downward spikes every microsecond are the ADC's kickback, since its sampling capacitors return to vdd/2 between tracks. Each settles within about 100 ns.

The input noise is an estimate of the chopped floor from `.noise` at 250 kHz with the choppers held in one phase. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked circuit cannot be simulated directly.

Rows that are not met, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons. CI prints that list.

### ADC samples

The ADC reads the amplifier at the falling edges of chop_clock's track output. The figures below are from the schematic at commit 6b76c5b, through `signoff sim signoff/meiro_chop.toml step --corner tt,ss_cold`, the same for offset, `signoff sim signoff/meiro_chop.toml step offset --corner ff_hot`, `signoff sim signoff/meiro_chop.toml step --corner ss_hot --samples 0`, and `make sinad` at commit c3b505c.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Period-averaged gain, nominal devices | 20.176 | 19.870 | 18.907 | 20.230 |
| Gain of the track-end samples (adc_gain), nominal devices | 20.137 | 20.053 | 19.180 | 20.169 |
| adc_gain, 8 samples | 20.132 to 20.141 | 20.046 to 20.057 | not run | 20.165 to 20.174 |
| Offset of the track-end samples (adc_offset_uv), 8 samples, worst of three common modes | 7.1 uV | 9.1 uV | not run | 8.2 uV |
| Single sample from its period average at zero input (adc_deviation_mv), 8 samples | 1.2 to 12.4 mV | 1.2 to 11.8 mV | not run | 1.5 to 12.4 mV |
| SINAD of the means of each period's two samples, 29.3 kHz sine of 39.5 mV peak at the taps, nominal devices | | 66.5 dB | | |
| SINAD of the single samples, same run | | 65.1 dB | | |
| Largest single sample in that run | | 0.80 V | | |

The mean of a period's two samples cancels the triangular ripple, but not the chopper-edge residual, which has the same sign in both phases. At tt with nominal devices and 20 mV at the taps, the mean of the samples sits 3.2 mV (0.8%) above 399.5 mV, the value that the output settles to when the clock is stopped in ph1. The residual starts in the dead clock. When the input and feedback choppers open, their charge injection moves the floating plates of Cin and Cfb and leaves vg_p − vg_n near 10 mV for 62.5 ns. The first stage, cut off from the second by the output chopper, integrates that error, and the output then carries about 19 mV that decays with the loop's time constant of 0.7 us, so 7% of it is left at the track end. Capacitance on the outputs does not reduce it (Design failures, ota). The residual is budgeted as a gain error of the samples of +0.8% at tt and +0.9% at ss_cold against the period-averaged gain, and adc_gain holds it within the specification's 2% at tt, ss_cold and ff_hot. At ss_hot the sampled gain fails with the period-averaged one, because the input pair keeps only 26 mV beyond Vdsat there.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| inp, inn | input | 0.6 to 1.2 V common mode, ±40 mV | Kelvin taps of the shunt, inp on the rail side |
| outp, outn | output | vdd/2 common mode, ±0.8 V differential at full scale, ±0.9 V at the ADC's hold instant | ADC sampling input |
| ibias | input | 10 uA into the pin | reference current |
| ph1, ph2, settle | input | vdd logic | from chop_clock |

| chop_clock port | Direction | Use |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, low active, released through two flip-flops |
| ph1 | output | high for counts 1 to 31 of every 64 in chopping, high in settle |
| ph2 | output | high for counts 33 to 63 in chopping, high in settle |
| settle | output | high in reset and for the first 64 clocks after it |
| track | output | ADC track window, high for counts 23 to 30 and 55 to 62 in chopping, low in reset and settle |

While settle is high both phases are high, so the choppers join their pairs of nodes and the reset switches hold the virtual grounds at vcmi. Every capacitor then holds no differential charge when the loop closes. Settle falls first, both phases stay high for one more clock, then both are low for one clock, and ph1 rises on the next clock.

The ADC tracks while track is high and holds at its falling edge, one clock before the phase falls and 1.875 us after the chopper edge, so the kickback of its sampling capacitors has 500 ns to settle and the chopper-edge transient has decayed to a few millivolts. Each chopping period thus gives two samples (500 kS/s) at the same place in ph1 and ph2. Their mean cancels the triangular ripple of the OTA's offset, and a digital filter of the ADC should average them in pairs. The chopper-edge residual has the same sign in both phases and stays in the mean as a gain error of the samples.

rst_n must be held low until the core rail is stable, and pulsed low again after any change of the rail of more than about 50 mV. The input capacitors couple most of a rail step onto the virtual grounds, which return to vcmi only through the pseudo-resistors (about 0.8 GOhm and 11 pF, some 9 ms), and the input pair has no headroom for that at 1.62 V. One settle sequence of 4 us restores the operating point. The rail_move bench moves the rail from 0.6 to 1.2 V, pulses rst_n and checks the gain.

## Blocks

| Cell | File | Contents |
|---|---|---|
| chopper | circuits/chopper.spice, layout/chopper.tcl | four LVT transmission gates with local inverters, straight in ph1 and crossed in ph2, placed at the input and at the feedback |
| cap_array | circuits/cap_array.spice, layout/cap_array.tcl | Cin of 20 units and Cfb of 1 unit a side, cap_mim_m3_1 units of 0.5 pF, top plates on the virtual grounds |
| input_bias | circuits/input_bias.spice | replica-biased NMOS pseudo-resistors from each virtual ground to vcmi, and the reset switches |
| input_pair | circuits/input_pair.spice | pfet_01v8 pair in its own n-well tied to the common source, with dummies |
| ota | circuits/ota.spice | cascoded PMOS tail, NMOS first-stage loads with their own common mode, the output chopper, NMOS second stage with PMOS loads, Miller capacitors and zero resistors |
| cmfb | circuits/cmfb.spice | continuous-time CMFB amplifier sensing the outputs through 4 MOhm and comparing with vdd/2 |
| bias | circuits/bias.spice | NMOS mirror from the 10 uA reference, tail and cascode gates, the pseudo-resistor current, and vcmi from a replica of the pair and tail |
| meiro_chop | circuits/meiro_chop.spice | the top level, instances only |
| chop_clock | rtl/chop_clock.sv | divide-by-64 counter with one clock of dead time and the settle sequence |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| step | benches/step.spice, post benches/post_step.py | gain, settle_us, ripple_mv, idd_ua, adc_gain, tail_ua, headroom_mv (tail, cascode, each pair side, loads), iin_p_na and iin_n_na |
| offset | benches/offset.spice, post benches/post_offset.py | vos_uv at 0.6, 0.9 and 1.2 V, dvos_uv, adc_offset_uv and adc_deviation_mv at each common mode |
| noise | benches/noise.spice | vn_nv at 250 kHz, with the operating point of its DC fixture |
| loop | benches/loop.spice | pm_diff_deg, pm_cm_deg and the OTA's open-loop gain ota_gain_db in each held phase, with the operating point of its DC fixture |
| unequal_lines | benches/unequal_lines.spice, post benches/post_unequal_lines.py | vos_uv at 0.9 V with 200 Ohm on the inp line and 1 kOhm on the inn line |
| startup | benches/startup.spice, post benches/post_startup.py | t_us, vg_release_mv, out_reset_mv |
| rail_move | benches/rail_move.spice, post benches/post_step.py | gain after a rail change and a new reset |
| vg_dc | benches/vg_dc.spice | vg_diff_mv, r_path_gohm |
| chopper_ron | benches/chopper_ron.spice | ron_ohm at 0.6, 0.9 and 1.2 V |
| cap_ratio | benches/cap_ratio.spice | ratio of each side, side_mismatch_pct, and the four capacitances in pF |
| pair_offset | benches/pair_offset.spice | vos_mv of the input pair with its drains held level |
| sinad | benches/sinad.spice, post benches/post_sinad.py | sinad_db of the period means and sinad_single_db, at ss_cold outside CI |

The transient benches drive the amplifier from a core rail through a 1 mOhm metal4 shunt (sky130_fd_pr__res_generic_m4), with 200 Ohm and 0.5 pF on each sense line (res_generic_m1 of 1 um by 1550 um, which reads 200 Ohm at tt, 217 Ohm at ss_cold, 296 Ohm at ss_hot and 206 Ohm at ff_hot), and load each output with a 1 pF MIM sampling capacitor through a kit transmission gate that tracks while chop_clock's track output is high and is returned to vdd/2 between tracks (benches/environment.spice). The gate's complement comes from a sky130_fd_sc_hd__inv_2 cell in the bench's ADC input. The 16 MHz clock has 1 ns edges, and the divider runs through d_cosim and Verilator, with its outputs buffered by sky130_fd_sc_hd__buf_2 cells (benches/clock.spice). Period averages are taken over whole chopping periods from a ph1 rising edge. The gain is the change of the period-averaged output over the change of the period-averaged differential at the shunt's Kelvin taps. A track-end sample is outp − outn where track falls through half the supply. adc_gain takes the mean of the track-end samples of the two baseline and the two final periods in place of the period averages, over the same tap change, and adc_offset_uv takes the mean of the four track-end samples of the offset window, divided by 20. A post refuses a record in which track does not fall exactly twice in every period that it reads.

The sinad bench drives a sine load current of 38.7 A peak through the shunt, 15 cycles in 128 chopping periods (29.3 kHz), so the record is coherent. Its post takes 128 whole periods from 20 us after settle falls, and computes the SINAD of the means of each period's two samples and of the single samples, with DC left out. The bench sits in sweeps/meiro_chop_sweeps.toml, which CI does not read, and `make sinad` runs it at ss_cold in about 8 minutes.

The noise and loop benches hold the phases, which leaves the loop with no DC feedback. Both carry a bench-only DC fixture, a noiseless resistor of about 20 times the virtual-ground path resistance across each Cfb in series with a level of vcmi − vdd/2, and both print its operating point, which rows of the configuration bound.

CPU time of one run of each bench at tt, nominal devices, measured with `signoff sim ... --samples 0` on the 8-core machine that runs CI:

| Bench | CPU time (s) |
|---|---|
| step (86 us) | 42 |
| offset (three runs of 78 us) | 93 |
| startup (160 us) | 58 |
| rail_move (116 us) | 48 |
| noise | 1.7 |
| loop | 2.0 |
| vg_dc | 1.3 |
| chopper_ron | 1.5 |

A whole sign-off run (at each corner nine step runs and eight offset runs of three transients, and the rest) took 534 s of wall time in CI on 8 cores, the planted fault included.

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

Magic's extraction rules for the kit add about 22 fF between the plates of every MIM unit on top of the device itself (metal4 over metal3 in the cap area), and the units inside a column pick up about 1 fF more from their neighbours and straps than the lone feedback units do. The extracted ratio is therefore 20.02 to 20.04 rather than 20.00, with a worst case of 20.044 at ff_hot (sample 2) in `signoff run signoff/cap_array.toml`, and the p and n sides agree within 0.08% in every sample. The planted fault tests/faults/cap_array_n_straps_shifted.patch leaves the top row of Cin_n units unconnected and is caught by LVS.

![cap_array layout](doc/layout_cap_array.png)

The chopper is one cell for both the input and the feedback instance, 1,240 um2. Its nmos row lies below and its pmos row above a channel of metal2 buses, and both rows are mirrored about the centre line, so the b and yb half is the image of the a and ya half. Every transmission gate is split into 6 um fingers, each in its own guard ring (two fingers for each nfet, four for each pfet), with the straight gate of each half outermost and the crossed gate next to the centre. Each row ends in a dummy on its rail and then half of each local inverter at either end, so the phase lines couple alike into a and b. Within the channel a and b share one track, each in its own half, and metal3 lines at the ends join the nmos and pmos buses of each signal and carry ph1, ph2 and their complements to the pmos gates. In the extracted netlist the phase lines couple into a and into b within 0.01 fF, and a-ya and b-yb differ by 0.24 fF. The on-resistance is at most 525 Ohm (ss_hot, 1.2 V) in `signoff run signoff/chopper.toml`.

![chopper layout](doc/layout_chopper.png)

The input pair is one row of ten 50 um by 1 um PMOS fingers in a shared n-well, 1,200 um2. The eight active fingers run P N N P P N N P, so both sides have their centroid at the middle of the row, and a dummy finger with its gate, source and drain on cs closes each end. An n-tap strip on either side ties the well to cs. Every finger has its source on the left and its drain on the right, so the two sides see the same orientation. The gates leave at the top to metal2 buses (g_p and g_n), and the sources and drains at the bottom to three metal2 buses (cs, d_p and d_n). The row's offset reads -1.43 to 1.02 mV over the 8 samples at tt, ss_hot and ff_hot in `signoff run signoff/input_pair.toml` (extracted).

| Port | Layer | Place |
|---|---|---|
| g_p, g_n | metal2 | east ends of the two gate buses above the row |
| d_p, d_n, cs | metal2 | east ends of the three buses below the row |

![input_pair layout](doc/layout_input_pair.png)

The pictures are drawn by doc/plot_layout.py from the GDS that `make layout` writes. They show the wells, diffusion, poly, local interconnect, metal1 to metal5 and the MIM layer.

## Set-up and use

The project needs the sign-off command `signoff`, which judges every figure against the specification's locked rows in signoff/meiro_chop.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also uses ngspice 45 with vlnggen, Verilator, GNU make and Python 3 with numpy, all found on the machine, and installs pytest, scipy and matplotlib from PyPI (requirements.txt).

On a fresh machine, these two commands do all of the set-up:

```
make step    # builds the divider's cosimulation library and runs the step bench at tt
make test    # installs the Python packages and runs the tests of the measurement scripts
```

The whole sign-off is `signoff run signoff/meiro_chop.toml`, and CI (.ci/run) builds everything, runs the sign-off of every configuration in signoff/, prints signoff/pending and runs `make test`.
