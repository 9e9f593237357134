# Design failures

Each entry names the failure as it was met in simulation, its cause and the fix that is in the design. Every figure here comes from the schematic, through `signoff sim` of the project's benches or of scratch copies of them at the corner named, or from the sign-off run where that is said.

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

## bias

- The tail cascode ran 4 mV into its linear region at ff_hot, and had 39 mV beyond Vdsat at tt, with two level-shifter units in the vcmi replica. Four units and a 22 kOhm tail-gate drop leave at least 94 mV on the tail and its cascode at ss_cold and 40 mV at ff_hot. Eight units gave more at ff_hot but pushed the vcmi sink 22 mV into its linear region at ss_cold.

## benches

- The period-averaged vg_p - vg_n of the first period after release read 2.9 to 3.1 mV at every corner and failed its 1 mV row. That period holds the loop's own settling from the release, and from the second period on the average is below 0.02 mV. Charge trapped at release would persist for the pseudo-resistors' time constant, so the figure is taken over the settled window at the end of the start-up run.
