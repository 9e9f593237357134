# Design failures

Each entry names the failure as it was met in simulation, its cause and the fix that is in the design. Every figure here comes from `signoff sim` of the project's benches or of scratch copies of them at the corner named, or from the sign-off run where that is said. Under layout they come from the netlists that Magic extracts from the drawn cells, and elsewhere from the schematic unless the entry says otherwise.

## chopper

- Ron of 2.5 kOhm at 0.9 V at ss_cold with an 8 um PMOS. The NMOS is nearly off there, because body effect leaves it 0.72 V of gate drive. Widening the NMOS barely helped, so the PMOS was widened to 24 um.
- Charge injection of +7 fC at 0.9 V at tt with a 4 um NMOS, because the PMOS charge dominated. The NMOS was widened to 12 um, which gives +1.2 fC.

## input_bias

- With eight pseudo-resistor devices in series, junction leakage (gmin included) on the seven inner nodes at 105 C came close to each device's current, so the path turned non-linear and vg sat 17 to 25 mV below vcmi. Two devices in series with a shared middle diffusion leave 5.7 mV.
- An nfet_01v8 of w 0.42 and l 20 found no operating point at ss_cold, after every convergence fallback of ngspice. The pseudo-resistor uses w 0.5 and l 16.
- Replica sized from W/L arithmetic gave 0.77 GOhm where 2 GOhm was predicted, because subthreshold current does not scale as 1/L between L of 1 and 16 um. The replica is sized from simulation.
- In the vg_dc bench, a value saved from the first operating point was lost after the second. The deck reads the first run back from its plot by name.

## ota

- Residual offset of 53 to 63 uV in two of eight tt samples, with the pair and the choppers clean. The second stage's own offset reaches the input divided by the first-stage gain, about 100, and the PMOS loads of w 4 and l 1.5 left up to 6.2 mV at the driver gates. The loads (and the CMFB diodes that they mirror) went to w 16 and l 6, and the drivers and first-stage loads to w 8 and l 16 at the same ratio, which leaves at most 21.4 uV over the three corners with 8 samples in the sign-off run.

- A reservoir capacitor on the outputs did not shrink the chopper-edge residual at the track end. At tt with nominal devices and 20 mV at the taps, the mean of the track-end samples sits 3.22 mV above 399.53 mV, the value that the output settles to when the clock is stopped in ph1 (a copy of the step bench, a gain of 19.976). With 2 pF or 5 pF from each output to the other (two MIMs, cross-connected), 2 pF from each output to vss, or the zero resistors halved or doubled, it read 3.24, 2.84, 3.17, 3.30 and 3.09 mV. The capacitor lowers the 123 mV dip at the edge but slows its recovery by the same factor. Probing the same copy showed the cause in the dead clock: vg_p − vg_n sits near 10 mV while both phases are low, because the opening choppers move the floating plates of Cin (by 10 mV) and Cfb (by 37 mV), and the first stage integrates it to −240 mV at its outputs, which the output chopper then dumps onto the second stage. 1 pF more on each first-stage output gave 3.60 mV. No reservoir is placed, and the residual is carried as the sampled gain's error.

- After the ripple-reduction loop removed the offset's ripple, the output still carried 8.2 mVpp over the settled periods after the 20 mV step at tt with nominal devices, away from the chopper edges and the track starts (step bench, `signoff sim` at tt). It came from the dead clock, where the first stage, cut off from the drivers, integrated the glitch that the opening choppers leave on vg (the entry above) and dumped it on the driver gates. A switch that shorts d_p to d_n while both phases are low brings it to 3.1 mVpp there, and the sampled gain moves from 20.115 to 20.082.
- Two changes to that clamp did not help at ss_cold with nominal devices, where the clamp of w 1 leaves 4.24 mVpp: a clamp of w 4 read 6.90 mVpp, and delaying each phase's arrival at the output chopper by about 20 ns through an RC and gates, so that the drivers reconnect after the input's glitch, read 4.65 mVpp (3.02 against 3.13 at tt). Neither is kept.
- At ss, 1.62 V, 105 C with the poly high the period-averaged gain read 18.74 and the pair kept -12 mV beyond Vdsat with the step applied, because the pair's drains sat one load Vgs (0.955 V) up and the OTA's open-loop gain had fallen to 62.8 dB. The first-stage loads and the drivers went from w 8 l 16 to w 11.3 l 11.3 (W/L 2 at the same area), which brings the load Vgs to 0.812 V, the gain to 19.95 and the OTA's gain to at least 84.8 dB over 8 samples there. The loads' noise at ss_hot rises from 11.6 to 14.2 nV/rtHz.
- Loads of w 16 l 8 (W/L 4) gave the pair 187 mV at ss_hot, but their noise rose above the pair's, for 22.3 nV/rtHz in all, so W/L 2 was kept.
- With the loads at W/L 2 the tail kept 42 mV beyond Vdsat at ss, 105 C with the poly low. A longer tail-gate resistor (l 82 for 68) gave it only 71.7 mV and pulled vcmi at ss_cold from 0.089 to 0.062 V, because the resistor moves the tail, cs and vcmi together. The cascode units went from w 20 to w 40 instead, which lowers their Vsg and gives the tail 85 mV there, while the cascode's own margin moves little.

## ripple_loop

- With the injector as a PMOS pair sourcing into d_p and d_n, its 6 uA of common current also raised the first-stage loads' and the drivers' current, and the supply current at tt rose from 184.1 to 208.7 uA, close to the 30 uA that the loop may add. An NMOS pair that sinks from d_p and d_n takes its current out of the loads instead, and the supply current reads 185 to 187 uA.
- An integrator pair of w 20 l 5 left 2.9 and 5.1 mVpp of ripple at tt over two samples, about three times the offset between its inputs. Each chopper edge moves the sense plates from one virtual ground to the other, so that offset pumps charge at every edge and the loop settles where the ripple's own sense charge cancels it. A pair of w 40 l 10 made the integrator so slow in the fast window (its gate capacitance against 45 fF of feedback) that the ripple rang and changed sign. The pair is w 28 l 7 at 16 uA, the offset's spread is 0.79 mV (rrl_range bench, 8 samples at tt), and the plates are joined while both phases are low, which halves the pumped charge.
- With the demodulator's gates driven from 0 to 1.8 V, a sample whose integrator offset was only 0.19 mV still kept 5.4 mVpp, because the channel charge of the four minimum switches, mismatched, matched the sense charge of a few millivolts of ripple. The gates now swing to one moderate-inversion Vgs above vcmi, and the joining switch puts its charge on both plates alike. Over 8 samples the ripple before the step is 0.6 to 1.4 mVpp at tt and at most 2.3 mVpp at ff_hot (step bench, `signoff sim` with 8 samples).
- The demodulator was tried on the output side, switching the sense capacitors' outer plates between outp and outn with their inner plates fixed on the virtual grounds. The charge at each edge, the sense capacitance times the output at that instant, then cancels the ripple's sense charge over every period, and the loop did nothing (9 to 53 mVpp over 8 samples at tt). It is back on the inner side.
- Transistor tails of the injector, in weak inversion at 3.5 uA, raised the input noise at 250 kHz at tt with nominal devices from 15.88 to 17.36 nV/rtHz, 5.2 nV/rtHz from each tail. Resistor tails of about 80 kOhm give 16.00 nV/rtHz, and the range still reads 3.4 to 5.2 uA over the four corners.
- In the start-up bench the loop did not work at all (86 mVpp of ripple to the end with 0.5 uA planted between the first stage's outputs). The supply ramp coupled the outputs' rise through the sense capacitors and left the virtual grounds at 1.65 V, where the pseudo-resistors need milliseconds to return them and the integrator's pair is off. The clear now also ties both virtual grounds to vcmi, and the ripple is within 5 mVpp 16 us after settle falls.
- The two track-end samples of a period, ph1 against ph2 and averaged over the periods of a window, differed by up to 1.46 mV at tt before the 20 mV step and by up to 1.49 mV after it (step bench, 8 samples, main at 11f83e6). With the integrator pair's and loads' threshold mismatch scaled to zero in a scratch copy (through the kit's mult parameter), the same 8 runs read at most 0.94 mV before the step, so the integrator's input offset is the larger part of that floor and its finite gain and the demodulator's switches leave the rest.
- The 3.6 MOhm resistors that sense the integrator's output common mode hold its gain near 110, so they were replaced by a CMFB amplifier (two lvt pairs comparing each output with a replica of the loads' gate, driving small trim loads) and lvt cascodes over loads of w 16 l 8. The gain rose to 340 at tt and 243 at ss_hot (rrl_range bench), but the two samples of a period then differed by up to 2.14 mV at tt before the step (8 samples, with the 6-period window). The loads, shortened to fit under the cascodes, had 80 uS of gm against the pair's 60 uS, so their mismatch raised the integrator's offset by more than the gain lowered the finite-gain term. The resistors are kept.
- The same CMFB amplifier without the cascodes, over the w 16 l 20 loads, gave a gain of 150 to 174 over the four corners and up to 2.07 mV over the first 5 samples at tt, against 1.58 mV for the resistor-sensed integrator with the same fast window. More gain alone does not lower the floor, since the integrator's offset (0.79 mV spread) is still pumped at every edge. The resistors are kept.
- Gm3 was chopped in phase with the demodulator in a scratch copy. Its gates sat on the sense plates, since the demodulator and an input chopper in phase with it are the identity, and eight switches, all closed in the dead clock, moved its drains between the outputs. The two samples of a period differed by 8.1 and 37.5 mV at tt (samples 1 and 2), and the input offset of the period averages moved from 0.8 and −4.9 uV to 38.7 and −16.7 uV. The drains swing by the whole integrator output at every edge and reach the virtual grounds through the pair's gate-drain overlap (about 8 fF against 14 fF of sense capacitance), and the 1 pF gates must follow the finite-gain error each half period. The virtual grounds also step by Gm3's offset from one phase to the next, so the integrator output carries a square of twice that offset in phase with the output chopper, and the injector turns it into an input offset of gm4 over gm1 times the offset. A chopped Gm3 would need its output chopper at low-swing cascode nodes, a gain of some thousands with small gates, and an injector that does not see that square. It is not kept.
- After the 20 mV step the two samples of a period differ by 0.64 mV at tt with nominal devices. The step moves the output mostly within one half period, and the charge it leaves on the slow capacitors returns as a chopping ripple. Slow capacitors of w 89 l 89, twice the area, halve it to 0.35 mV (`signoff sim` of the step bench at tt, nominal devices, scratch copy). They are not adopted while the floor under mismatch stays above 1 mV.
- With the fast window shortened to 6 periods, fast integrating capacitors of w 3.9 l 3.9 (about 33 fF, a 1.4 times faster rate) made the loop ring after the power-up reset at tt with 0.5 uA planted between the first stage's outputs: the half-period amplitude went from 25.9 mV through zero to −3.3 mV and was still −0.7 mV when rrl_fast fell, no ratio was printed, and 3.0 mVpp of chopping ripple was left at the end of the run. The integrator's pair has about 1.6 pF of gate capacitance at its virtual grounds, so a smaller feedback capacitor makes it slower against the loop. With the input chopper open in the fast window the input's step no longer disturbs the loop there, and the capacitors of w 4.7 l 4.7 (47 fF) converge within the 6 periods to −0.3 mV, so they are kept.
- With plate_join in the circuit the step bench's ripple before the step read 3.99 and 5.22 mVpp at ss_cold over samples 1 and 2 (`signoff sim` with 2 samples on a0fda2d), against 1.37 and 2.35 mVpp for the same samples before it (on 11f83e6, as on 99a8467). Driving the input chopper from ph1 and ph2 again with the join held off read 3.59 to 4.80 mVpp, dropping the demodulator's hold read 3.46 to 5.17 mVpp and a fast window of 7 periods 4.23 to 5.65 mVpp, so neither the open input nor the hold nor the window's length is the cause. The gain's spread over the two samples went from 0.001 to 0.03 V/V, so plate_join's devices changed the fixed-seed mismatch draws of the other cells, and the new draws find the loop's floor under mismatch above the 5 mVpp row. The row is printed in signoff/pending.
- Three changes were run against that row (`signoff sim` of the step bench, each change alone on the circuit of 6616161, which is that of a0fda2d, where samples 1 and 2 at ss_cold read 5.22 and 3.99 mVpp). The integrator's input pair at twice the area (w 56 l 7) read 2.91 and 2.84 mVpp on those samples, with 2.58 and 3.03 mV between the two samples of a period. The demodulator's four switches at w 0.84 l 1 read 5.78 and 4.85 mVpp, so their channel charge does not set the floor. The slow integrating capacitors at twice the area (w 89 l 89, about 16 pF), which shrink the step that each edge's pumped charge leaves on the integrator's output, read 1.34 and 0.93 mVpp there, but 0.93 to 7.85 mVpp over samples 1 to 7 at ss_cold and 2.13 to 5.28 mVpp over samples 1 to 4 at tt, and with 0.5 uA planted between the first stage's outputs the start-up bench's chopping ripple stayed above 5 mV until 104.9 us after settle fell at tt (rrl_converge, at most 40 us, against 28.1 us with the capacitors kept), since the slow loop then takes twice as long to remove what the fast window hands over. None of the three is kept, and the row stays in signoff/pending. The draws may not be the whole cause. At tt the 8 samples read 2.65 to 4.75 mVpp before the step on 6616161, every one above the 0.65 to 1.92 mVpp that the same 8 samples read on 99a8467 (both `signoff sim` of the step bench at tt, run side by side on one machine), which a new set of independent draws would rarely give. A scratch copy that kept plate_join's devices, so that the draws stayed, but left them unconnected read 51.7 mVpp at tt sample 1, because the input plates then float in the fast window, so it separates nothing. The cause is open.
- A ±40 mV sine at 39 kHz running through the release of rst_n left single samples with a SINAD of 47.2 dB at tt, because the fast integrator followed the sine's curvature in the sense current and froze it when rrl_fast fell. With the input chopper open and the plates joined in the fast window it read 58.1 dB at tt (`signoff sim` of the sine_reset bench, nominal devices). What was left alternated between ph1 and ph2 by 0.68 mV and decayed with the slow rate's time constant of about 0.7 ms, so it came from the output's step when the input chopper closed, which the slow integrator took as an offset. The divider now holds the demodulator in its dead state, with the sense plates joined, for the two periods after rrl_fast falls, and the same run reads 72.6 dB with 0.12 mV of alternation.

## bias

- The tail cascode ran 4 mV into its linear region at ff_hot, and had 39 mV beyond Vdsat at tt, with two level-shifter units in the vcmi replica. Four units and a 22 kOhm tail-gate drop leave at least 94 mV on the tail and its cascode at ss_cold and 40 mV at ff_hot. Eight units gave more at ff_hot but pushed the vcmi sink 22 mV into its linear region at ss_cold.

## benches

- The period-averaged vg_p - vg_n of the first period after release read 2.9 to 3.1 mV at every corner and failed its 1 mV row. That period holds the loop's own settling from the release, and from the second period on the average is below 0.02 mV. Charge trapped at release would persist for the pseudo-resistors' time constant, so the figure is taken over the settled window at the end of the start-up run.
- The step bench's margins were the least over the baseline, chopper edges included. There the cascode dips about 90 mV for a few hundred ns, so the crossings at ff, 1.62 V, 105 C read 32 mV with the poly low, while the pair's gain loss at ss_hot happens with the step applied. The margins are now read before the step and over the settled periods after it, leaving out 100 ns before and 600 ns after each ph1 edge, which also clears the ph2 edges one clock away. The worst margin in the crossings was then 92 mV on the schematic, and is 84.8 mV (the tail, at ss with the poly low, 0 C and 105 C) with the drawn cells extracted in the CI run on a0ba2f0.
- The input pair's drawn devices lose their names after extraction, so the step bench takes the pair's Vdsat from the bias replica of the pair, which runs at the same current density (81 mV against the pair's 83 mV at ss_hot).
- A current probe in the shunt subcircuit, written as i(xshunt.vsense_p), stopped ngspice with 'no such function'. A voltage source inside a subcircuit is named v.xshunt.vsense_p.
- The sense lines of w 0.14 and l 224 read 275 Ohm at tt and 527 Ohm at ss_hot, because res_generic_m1 narrows each side by about 0.019 um. At w 1 the same resistance needs l 1550 and spreads from 200 to 296 Ohm over the locked corners.
- The model's first-stage bench first returned each gate to vcmi plus the opposite output's offset from vdd/2. That also fed the output common mode back to both gates, a positive loop through the pair, and with signoff's start-up file ngspice found an operating point with the pair nearly off (gm1 12 uS, the OTA's gain 67 dB against 90 dB). The fixture now returns half the output difference alone.
- The model's input bench first drove Cin and Cfb in quadrature in one .ac run, through the sense lines and the choppers. Through their resistance the Cin current has a real part, which read as 70 fF of extra Cfb (0.592 pF against 0.522 pF). Each capacitor is now taken in its own run, from the virtual-ground current over its own plate's voltage.
- The logic testbench first printed its figures as `logic.failures = N`, and signoff read no figure from it, because a command bench's figures are printed under their own names and signoff adds the bench's name. The benches print `failures = N`, `checked = N` and `unknowns = N`.
- The start-up post first took the ripple-reduction loop's convergence from the plain ripple of each half period. With 20 mV held at the taps that includes the chopper-edge transient, alike in both phases, which at ss_cold alone is about 4 mVpp, so the ripple never stayed within 5 mVpp there (sign-off run of the main configuration on the working tree). The post now reads the chopping ripple, the part that changes sign from ph1 to ph2. Its ratios first came from the step of the half-period means from two periods after release, and with 0.5 uA planted the amplitude fell under 1 mV within two or three half periods, so no run printed three. With 1 uA planted the ratios read up to 1.47 and the chopping ripple at ff_hot stayed near 5 mVpp after the fast window, because the integrator's finite gain (about 110) leaves an input offset in proportion to the correction it holds, so the loop converges to a level rather than to zero. The ratios now start in the second period after release, take each half period's mean against both neighbours, which also drops a linear drift of the main loop's settling, and are read against the mean of the last two amplitudes of the fast window, with 0.5 uA planted.
- The full-scale sine's SINAD at ss_cold fell to 62.9 dB for the means of each period's two samples and 58.2 dB for the single samples (`make sinad` on commit 11cf230). The residual against a fitted sine was within 0.17 mV in every period but the first three, which held up to 3.8 mV: the sinad post's window started 20 us after settle falls, inside the ripple-reduction loop's fast window of 32 us, where the loop still follows the signal and then switches to its slow capacitors. The window now starts 40 us after settle falls, as the offset rows' does, and the record is 20 us longer, which gives 81.2 dB for the means and 60.3 dB for the single samples (`make sinad` on commit 70807ec). The single samples still carry ±0.54 mV of chopping ripple there, which is not fixed.
- With the input chopper open in the fast window the start-up post printed no rrl_ratio at tt with 0.5 uA planted. It read the ratios from the second period after release, to leave out the input's step at release, and the loop, no longer disturbed by that step, had brought the amplitude under the 1 mV floor of the reading after two more half periods. The ratios are now read from the first period after release, where the output no longer steps, and read 0.57 and 0.45 at tt.
- In the CI run on 0047303 the offset bench's run at 1.2 V left single track-end samples up to 501 mV from their period average at zero input (ss_hot sample 3, adc_deviation_mv), a square wave of about ±348 mV in phase with the chopping, and an offset of 11.07 uV there. The cause was the bench, not the amplifier. It ran 0.6 and then 1.2 V in one ngspice process (alterparam, reset, run), and in the second run the cosimulated divider started from its last state, so ph1 and input_ph1, which were high when the first run ended, stayed low through reset and settle while ph2 and input_ph2 rose. The choppers were never joined in settle, the reset ended with differential charge on the virtual grounds, and the output carried it for the pseudo-resistors' time constant. The offset post now refuses a record in which ph1 or ph2 is low while settle is high, and refused the 1.2 V record of the old deck at tt ("ph1 is low while settle is high, from 0.012 us"). The bench now runs each common mode in its own ngspice process with the same header, and the 0.6 V record at tt is the same byte for byte as the first run of the old deck. ss_hot sample 3 now reads 2.37 and 1.70 uV at 0.6 and 1.2 V, with single samples within 1.24 mV of their period average (`signoff sim` of the offset bench at ss_hot, 3 samples), and in the CI run on 409f7fb the runs at 1.2 V keep single samples within 2.8 mV of their period average and the offset within 7.24 uV at every corner.

## layout

- The input pair's fingers landed 0.97 um right and 25.5 um up from where the wiring expected them, with 39 DRC errors, because `getcell` places a cell by its bounding box. `getcell NAME child 0 0` places it by its origin.
- At a finger pitch of 2.2 um the fingers' own n-wells left 0.06 um gaps (nwell.2a). A pitch of 1.9 um lets them overlap.
- `load` read back the previous run's .mag files and painted over them, so DRC showed errors from old geometry. Each script deletes its own .mag files first.
- In the first cut of cap_array the n side's south buses were drawn on the wrong side of a column-order loop and the n columns were left open. The column list is reversed for the n side.
- LVS refused the estimated wire capacitors of cap_array's schematic, which are ideal elements. They were removed once the cell was drawn, since the extraction carries the wiring.
- via2 under the MIM broke capm.8 (69 errors). via2 sits on the bottom plate beyond the capacitor.
- via4 over the MIM contact was refused across cells. The feedback top-plate via moved into the gap between rows.
- Two metal2 line ends left via2 uncovered, and were extended.
- Magic's extraction rules add about 22 fF between the plates of every MIM unit on top of the device (metal4 over metal3 in the cap area), and units inside a column pick up about 1 fF more than the lone feedback units. The extracted Cin/Cfb ratio is therefore 20.02 to 20.04, inside its 0.3% row. The kit's files are left as they are.
- The chopper's first cut raised the ripple at tt to 8.86 mV and the gain to 20.145, because each local inverter sat at one end and its output ran along b, so ph1b coupled 1.78 fF into a and 0.73 fF into b. Half of each inverter now sits at either end and a and b share one track, which leaves 0.01 fF between them and 0.76 mV of ripple.
- After the inverters were split, the chopper's vdd and vss labels landed on the wrong devices and LVS failed. The labels moved onto the rails.

## CI

- With the model, the divider's bench and flow and two more faults added, and the crossings, the cells' configurations and the tests running beside the main configuration at nice 10, .ci/run took 30 min 6 s (CI run on 5f6608f). At nice 10 the background runs still took about a tenth of every core, and the main configuration took 1,783 s, against 1,522 s in the CI run on a0ba2f0 before the new benches. At nice 19, with each offset transient ending 16 us after its closing step in place of 24 us, .ci/run took 22 min 10 s (CI run on b09711c) with the same figures.
- With the ripple-reduction loop the runs are slower and there are more of them, and the first .ci/run that shared the cores by -j alone (CI run on 8c12edb) took 48 min 10 s: the main configuration at -j 6 took 2,868 s, the crossings at -j 1 took 2,271 s, and the core that ran the tests and the cells' configurations sat idle after 2 minutes. That core now runs the crossings first and the tests after them, and the main configuration runs at -j 7, which gave 44 min 17 s (CI run on 11cf230). The 30 minutes that the specification aims at stay missed; nothing that a row reads was cut.
