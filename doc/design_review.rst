Design review
=============

The plan was read against the specification in independent reviews. Each fault below was worked
with numbers at its failing case. The fixes are in the design, and the last column names the
bench, row or test that shows each one. Rows of the project's own configuration are named as
``bench.figure``. Every figure here is from the schematic, in the sign-off run or in the scratch run
that is named beside it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 20 mV across the shunt during reset leaves Cin x 20 mV of differential charge on vg after
       release. The output then alternates every half period and decays only through the
       pseudo-resistors, and clips at 40 mV and 1.62 V.
     - serious
     - While settle is high both phases are high, so the input, feedback and output choppers join
       their pairs of nodes and the reset switches hold vg at vcmi. Settle falls first, one clock of
       dead time follows, then ph1.
     - startup bench with 20 mV held through reset: ``startup.vg_release_mv`` (at most 1 mV),
       ``startup.out_reset_mv`` (at most 5 mV), and the post refuses a settled value that is not
       20 times the tap input within 2%.
   * - R2
     - With the phases held, Cfb blocks DC, the OTA runs open loop and any sample with more than
       80 uV of offset rails it, so noise and margins were taken on a saturated amplifier.
     - serious
     - The noise and loop decks carry a declared bench-only DC fixture: a noiseless resistor of
       about 20 times the vg path resistance across each Cfb, in series with vcmi - vdd/2.
     - ``noise.op_out_v``, ``noise.op_vg_mv``, ``loop.op_out_v`` and ``loop.op_vg_mv`` at every
       corner and sample (limits 0.2 V and 50 mV). At tt with nominal devices the noise reads
       14.453 nV/rtHz and the margins 88.27 and 105.05 degrees with and without the fixture.
   * - R3
     - About 2 pA of junction leakage at 105 C on each vg, through DC paths of 10 GOhm or more that
       differ by 35%, leaves about 10 mV at the OTA input and a ripple of about 1.2 V.
     - serious
     - The vg path is a replica-biased NMOS pseudo-resistor held to 0.3 to 3 GOhm at every corner.
       The unity-gain frequency is held near 5 MHz.
     - vg_dc bench at every corner with 8 samples: ``vg_dc.r_path_gohm`` (0.3 to 3 GOhm) and
       ``vg_dc.vg_diff_mv`` (at most 1 mV).
   * - R4
     - The shunt reads 1.070 mOhm at ff_hot and 1.045 mOhm at ss_cold, so a gain divided by the
       nominal 20 mV reads 21.4 on a perfect amplifier.
     - serious
     - The gain is the change of the period-averaged output over the change of the period-averaged
       differential at the shunt's Kelvin taps, over the same windows.
     - known-answer tests of the step post (21.05 mV in, 421 mV out reads 20.00; each sign
       reversed reads -20.00; both reversed reads 20.00; a record without tap data fails), and the
       step bench at ss_cold and ff_hot.
   * - R5
     - A feedback chopper wired like the input chopper closes a positive loop, and crossing the
       input side instead gives -20.
     - serious
     - The input chopper is straight and the feedback chopper crossed (outn reaches Cfb on vg_p in
       ph1), inp is the rail-side tap, and outp - outn = +20 (inp - inn).
     - ``spec:function_tt`` at +20, the planted fault with the feedback chopper's phases exchanged,
       and the known-answer test with the taps swapped.
   * - R6
     - With |VT| of pfet_01v8 at 1.05 to 1.12 V (ss, 0 C) and vcmi at 0.45 V the tail and its
       cascode keep at most 0.07 V at 1.62 V.
     - serious
     - vcmi sits near 0.15 V at ss_cold and follows a replica of the pair and tail.
     - step bench at ss_cold, and the crossings at ss 1.62 V 0 C and ff 1.62 V 105 C.
   * - R7
     - A stuck output, an output short left closed, or a measure that kept its old value gives a
       passing offset, CMRR or start-up figure.
     - serious
     - Every offset transient ends with the 20 mV step, and its post refuses the run unless that
       gain is 20 within 2%, settle fell 40 us before the window and ph1 toggled in the window.
       The start-up post refuses a settled value that is not 20 times the tap input.
     - tests of the posts on synthetic records (stuck output, settle never released, no toggling)
       and ``chopper_ron.ron_ohm`` at 0.6, 0.9 and 1.2 V.
   * - R8
     - With the kit's noise parameters the pair and loads give 22 to 24 nV/rtHz and a 50 kHz
       flicker corner adds 7 nV/rtHz, for 26 to 28 nV/rtHz against 30.
     - moderate
     - gm1 at least 300 uS a side, L at least 1 um, loads with gm2/gm1 at most 0.3 and a flicker
       corner below 10 kHz. The model takes its noise densities from the blocks' .noise.
     - ``noise.vn_nv`` at every corner with 8 samples; ``model.noise_err_pct`` (model_agreement,
       at most 15%) at tt, and ``model.vn_nv`` (at most 30 nV/rtHz) at every corner, with the pair,
       loads, choppers and sense lines printed apart.
   * - R9
     - Offset transients are 64 us or more, three to a run, and a fault aimed at a sampled row
       reruns it at every corner and sample.
     - moderate
     - Faults are aimed at function_tt, noise, the model or a drawn block's own row. Each bench's
       CPU time is measured.
     - CPU times in the README and the wall time of CI with every fault in place.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After reset the core rail moves from 0.6 to 0.9 V or more. Cin couples most of the step onto
       vg, the tail collapses at ss_cold, and vg returns only through the pseudo-resistors over
       milliseconds. No bench moved the rail after release.
     - serious
     - rst_n must stay low until the rail is stable and be pulsed after any rail change of more
       than about 50 mV (README, Ports). One settle sequence of 4 us restores the operating point.
     - rail_move bench at every corner, ``rail_move.gain`` within 2% of 20 after a move from 0.6
       to 1.2 V and a new reset. The same run without the new reset reads a gain of 2.6 and a
       supply current of 54 uA at ss_cold (a scratch copy of the deck with the reset pulse removed).
   * - S2
     - Each drawn block in a configuration of its own is extracted alone, so offsets that the
       chopper and the capacitor array add with the same sign are never simulated together.
     - moderate
     - The offset, gain and CMRR rows run in one configuration that simulates the chopper,
       input_pair and cap_array from their extracted netlists in the same circuit, and its transients
       are counted in the CPU time of CI.
     - The layout keys of all three drawn cells sit in signoff/meiro_chop.toml, so every locked row
       simulates their extracted netlists together in one circuit. Each cell's own configuration
       (signoff/cap_array.toml, signoff/chopper.toml, signoff/input_pair.toml) holds its DRC, LVS and
       one row on the cell alone.
   * - S3
     - A 64 us step run ends 11 us after the step, so settle_us can never exceed 20 us and the
       final value comes from the only two periods after the step.
     - serious
     - The step run ends at 86 us, 31.8 us after the step. The final value is the mean of the last
       two periods, and the post refuses a record that ends less than 28 us after the step.
     - step bench, and the post's test of a record that ends too early.
   * - S4
     - PMOS pseudo-resistors have about 0.15 V of Vsg at a vcmi of 0.15 V and do not conduct at
       ss_cold, so leakage sets vg.
     - serious
     - NMOS pseudo-resistors, whose gate is held one replica Vgs above vcmi by 100 nA through a
       diode-connected replica.
     - ``vg_dc.r_path_gohm`` within 0.3 to 3 GOhm and ``vg_dc.vg_diff_mv`` at most 1 mV, at every
       corner with 8 samples.

Review of the first landing
---------------------------

The first landing was run outside CI at the crossings of the specification's ranges, with full-scale
inputs, with other routing and with the ADC read as it samples. The faults below came from those runs
and from a review of the changes that they called for. The lock gained the corner ss_hot (ss, 1.62 V,
105 C, resistors and capacitors high) for the first of them. The figures of the failing cases come
from those runs, on the schematic of the first landing. The figures of the fixes come from
``signoff sim`` on the schematic at the corner named, as doc/failures.md records them, and the stack
budget in Q1 is worked from the operating point of that run. The rows that cover each fault are met
in the CI run on a0ba2f0 that the README names, with the drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss, 1.62 V, 105 C with the poly high the pair kept 26 mV beyond Vdsat at zero input and
       -12 mV with the step applied, and the gain read 18.74 (17.55 at 40 mV and ff, 1.62 V, 105 C,
       poly high). The OTA's open-loop gain was 62.8 dB there. One level shift cannot serve the tail,
       its cascode and the pair, and the margins were read at zero input and at the chopper edges.
     - serious
     - The first-stage loads and the second-stage drivers went from W/L 1 to W/L 2 at the same gate
       area, which lowers the pair's drains by about 140 mV at ss, 105 C. The cascode units went
       from w 20 to w 40, which gives the tail its margin at ss, 105 C with the poly low. The stack
       vdd - Vgs(load) - three Vdsat is 433 mV at 1.62 V and 105 C (budget 150 mV). The margins are
       read before the step and over the settled periods after it, 100 ns before to 600 ns after
       each chopper edge left out, on each side of the pair.
     - every locked row at ss_hot; ``step.headroom_mv`` (at least 50 mV, tail, cascode, both pair
       sides and loads) at the four corners with 8 samples; ``loop.ota_gain_db`` (at least 80 dB)
       at the four corners with 8 samples; signoff/crossings.toml with nominal devices at seven
       crossings, and the 40 mV step's gain and margins at ss_hot and at ff, 1.62 V, 105 C, poly
       high.
   * - Q2
     - The ADC tracked 8 of every 16 clocks at a fixed phase, so two of its four windows started
       50 ns after a chopper edge. Those samples read a gain of 20.46 to 20.51 at tt, single samples
       sat 27 mV from the period average with 65 mV of ripple, and a full-scale sine gave 45.9 dB
       SINAD at ss_cold. The mean of two samples in a period keeps the chopper-edge residual, which
       has the same sign in both phases.
     - serious
     - chop_clock drives the ADC's track window, counts 23 to 30 and 55 to 62, one in each phase at
       the same place and ending one clock before the phase falls. The residual comes from the dead
       clock, where the opening choppers leave vg about 10 mV off while the first stage is cut off
       from the second, and capacitance on the outputs does not shrink it (Design failures, ota).
       It is budgeted as a gain error of the samples of about +0.8%.
     - ``step.adc_gain`` (19.6 to 20.4) and ``offset.adc_offset_uv`` (at most 50 uV) at the four
       corners with 8 samples; ``offset.adc_deviation_mv`` printed for every sample; ``make sinad``
       at ss_cold outside CI.
   * - Q3
     - The sense lines (res_generic_m1, w 0.14, l 224) were 275 Ohm at tt and 385 Ohm at ss_cold,
       not 200 Ohm, because the width bias dominates at the minimum width. 200 Ohm on one line and
       1 kOhm on the other adds 18.3 uV of offset at tt.
     - moderate
     - The lines are 1 um wide and 1550 um long, 200 Ohm at tt, 217 Ohm at ss_cold, 296 Ohm at ss_hot
       and 206 Ohm at ff_hot. The step bench prints the average current of each sense line.
     - ``unequal_lines.vos_uv`` (200 Ohm and 1 kOhm, at most 50 uV) at the four corners;
       ``step.iin_p_na`` and ``step.iin_n_na``.
   * - Q4
     - With Debian's python3, which is externally managed, ``pip install -r requirements.txt``
       stopped, so ``make test`` failed on a fresh machine.
     - moderate
     - The Makefile makes a virtual environment under build/ that sees the system's numpy, and
       .ci/run installs python3-venv and python3-numpy where they are missing.
     - .ci/run with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin.
   * - Q5
     - t_us read 13.262 us at every corner. That is the end of the first chopping period after
       release, the least that the start-up post can report, so the figure cannot rank corners.
     - minor
     - The resolution is stated in the README: the start-up time is given in whole chopping periods
       after the release of settle, and any figure of 13.26 us means that the first period average
       after release is already within 1%.
     - ``startup.t_us`` at every corner and in the crossings.

Review of the plan beyond the specification
-------------------------------------------

The plan for the work beyond the specification (the ripple-reduction loop, the main loop's
bandwidth, gain 10 and the rest of the core drawn) was read once more against the specification,
the landed circuits and the README's measured figures. The faults below are fixed in the plan. U3
and U4 concern steps that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A signal step moves the output mostly within one half period, so the demodulator leaves a
       net charge of about Csense times 0.3 V on Cint for a 0.4 V output step. A loop fast enough
       to converge after reset would then bring back tens of mVpp of ripple after every step, and
       more after a ±40 mV reversal, while a ripple row read only before the step still passes.
     - serious
     - The integrator is fast only for the first chopping periods after the power-up reset (chop_clock's
       rrl_fast) and about 170 times slower after it, by switching Cint. Cint is cleared only in
       the reset that follows rst_n (rrl_clear). The ripple is read before and after the step and
       after a reversal.
     - ``step.ripple_mv`` and ``step.ripple_after_mv`` (at most 5 mVpp) and
       ``step.sample_error_mv`` (at most 5 mV) at the four corners with 8 samples;
       ``step.ripple_after_mv`` and ``step.gain`` after a reversal from +40 to -40 mV at ss_hot
       and at ff, 1.62 V, 105 C, resistors low (signoff/crossings.toml); the logic bench and reset
       test for rrl_clear and rrl_fast. In the CI run on 11cf230 the ripple after the step, the
       single samples and the ripple after the reversal are missed at some corners by the
       chopper-edge transient, while the chopping ripple after the reversal reads 1.04 mVpp at
       most; they stand in signoff/pending.
   * - U2
     - With the phases held the demodulator does not rectify, so a held-phase loop gain of the
       ripple-reduction loop neither crosses unity nor shows the real loop, and the flat path
       through Csense and Cint adds feedback to the noise and loop benches that the chopped
       circuit does not have.
     - serious
     - Stability is shown in transient, as the ratio of successive half-period ripple amplitudes
       after the power-up reset. The noise and loop decks hold vint with a bench-only fixture, a
       noiseless 100 MOhm across each integrating capacitor in series with the integrator's output
       common mode over vcmi, print that level and keep the injector's noise.
     - ``startup.rrl_ratio`` (0.05 to 0.9, a change of sign reads negative) and
       ``startup.rrl_converge_us`` (at most 40 us) with 0.5 uA planted between the first stage's
       outputs, at the four corners; ``noise.op_rrl_level_v`` and ``loop.op_rrl_level_v`` printed;
       ``noise.vn_nv`` within 5% of each corner's figure before the loop (rows rrl_noise_*).
   * - U3
     - A 40 mV step in gain 10 moves the same chopper-edge charge as the gain-20 full scale, and
       at ±80 mV the pair's common source follows the lower gate by about 120 mV.
     - serious
     - The input stack is budgeted for the doubled excursion before the gain-10 capacitors are
       chosen, and the crossings gain 80 mV gain-10 steps.
     - gain 10 is not built yet.
   * - U4
     - Drawing the ota and bias renumbers their devices, so the rows and model groups that read a
       device by name could no longer run.
     - serious
     - Margins from labelled nets against a bench-only probe device, and the model's noise
       grouped by the nets each device connects.
     - the ota and bias are not drawn yet.
   * - U5
     - CI time was budgeted from old run times, and any slowdown from the loop and the drawn cells
       passes 30 minutes.
     - serious
     - Budgets come from measured run times. .ci/run shares the cores by ``signoff run -j`` and
       never by priority, and the README gives the measured wall time, CPU time and step-run time.
     - the README's CI figures, measured in a clean clone on eight cores.

Review of the ripple-reduction loop as built
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A ±40 mV sine at 39 kHz running through the release of rst_n leaves the single track-end
       samples alternating between ph1 and ph2 by ±3.8 mV at tt, because the fast integrator
       follows the sine's curvature in the sense current and freezes it when rrl_fast falls.
       The single samples' SINAD reads 47.2 dB at tt.
     - serious
     - The input chopper runs on its own phases, input_ph1 and input_ph2, which stay low while
       rrl_fast is high, and plate_join joins the two Cin input plates meanwhile, so the loop
       converges on the offset alone. The demodulator runs on demod_ph1 and demod_ph2, which hold
       it in its dead state for the two periods after rrl_fast falls, while the output steps to the
       input.
     - ``sine_reset.sinad_single_db`` (at least 66 dB, nominal devices, four corners); the fault
       plate_join_gates_swapped (function_tt).
   * - W2
     - Joining the input plates through the input chopper itself (both phases high) in the fast
       window drives 34 to 67 uA through the lines and gates, and the gates' mismatch leaves the
       plates about 0.25 mV apart, a new offset when the chopper opens.
     - serious
     - Both input phases are low while the plates are joined, with one clock of break on either
       side, so no tap current flows in the window.
     - logic bench: input_join never high with an input phase, one break clock each side; the
       fault join_break_removed (logic_failures).
   * - W3
     - With 8 fast periods the input arrives 32 us after settle falls, and at ss_hot a full-scale
       input is still moving when the rows' windows open at 40 us.
     - serious
     - The fast window is 6 periods, so the input arrives 24.1 us after settle falls, four periods
       before the windows. The fast integrating capacitors stay at 47 fF, since the loop no longer
       sees the input's step in the window and converges within it, while 33 fF made it ring.
     - ``startup.rrl_converge_us`` and ``startup.chopping_ripple_settled_mv`` with 40 mV held
       through reset at tt and ss_hot (rows rrl_converge_full_scale, rrl_ripple_full_scale);
       ``startup.rrl_ratio`` at the four corners.
   * - W5
     - ripple_loop held the sense capacitors, the demodulator and its gate level as well as the
       integrator and injector, so no part of it could be drawn as a leaf.
     - serious
     - The devices moved into the leaves rrl_sense and rrl_demod. ripple_loop holds instances only
       and is included by the top level, and the configurations list leaves alone.
     - the cells lists of signoff/meiro_chop.toml and signoff/crossings.toml.
   * - W6
     - The integrator's input offset and finite gain keep its two virtual grounds apart, which
       pumps charge at every chopper edge, so the two track-end samples of a period differ by up
       to 1.85 mV under mismatch.
     - serious
     - Not fixed. Three attempts on the integrator are recorded for this row and three more for
       the ripple before the step, which the same floor puts over its limit at ss_cold (Design
       failures, ripple_loop); both rows are printed in signoff/pending.
     - ``step.sample_difference_mv`` (at most 0.5 mV, 8 samples, four corners) and
       ``step.ripple_mv`` (rrl_ripple_before, at most 5 mVpp).
   * - W7
     - Both common modes ran in one ngspice process, so the cosimulated divider held ph1 low
       through the 1.2 V reset and settle.
     - serious
     - One ngspice process a common mode.
     - offset post: ph1 and ph2 high while settle is high.
