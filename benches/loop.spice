meiro-chop loop gain of the differential and cmfb loops, choppers held in each phase

* the top cell is written out here instance by instance, because the loop is broken between the ota outputs
* and everything they drive (feedback chopper, cmfb sense, adc inputs)

.include benches/environment.spice
.include circuits/ripple_loop.spice

* supplies, reference and held phases
vdd vdd 0 {vdd}
iref vdd ibias 10u
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vsettle settle 0 0
vclear rrl_clear 0 0
vfast rrl_fast 0 0
vjoin input_join 0 0
vhalf vhalf 0 {vdd/2}

* sense lines from the 0.9 v common mode, 200 ohm and 0.5 pf each
vcm cm 0 0.9
rline_p cm inp sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_n cm inn sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* meiro_chop, with the probes between the ota and its loads
xchop_in inp inn cin_p cin_n ph1 ph2 vdd 0 chopper
xjoin cin_p cin_n input_join vdd 0 plate_join
xchop_fb outn outp fb_p fb_n ph1 ph2 vdd 0 chopper
xcaps cin_p cin_n fb_p fb_n vg_p vg_n 0 cap_array
xvg vg_p vg_n vcmi ipr settle vdd 0 input_bias
xpair vg_p vg_n d_p d_n cs input_pair
xota d_p d_n cs outp_a outn_a ph1 ph2 vtail vtcas vcmfb vdd 0 ota
xcmfb outp outn vcmfb vbn vdd 0 cmfb
xrrl outp outn d_p d_n ph1 ph2 rrl_clear rrl_fast vcmi ipr vtail vbn vdd 0 ripple_loop
xbias ibias vcmi ipr vtail vtcas vbn vdd 0 bias

* probes, series voltage and shunt current
vprobe_p outp outp_a dc 0 ac 0
vprobe_n outn outn_a dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* adc inputs held in track
vtrack track 0 {vdd}
xadc_p outp track vhalf vdd 0 adc_input
xadc_n outn track vhalf vdd 0 adc_input

* bench-only dc fixture
* held phases leave cfb with no dc path, so 20 gohm (20 times the vg path) closes the loop at dc with a gain near 21
efix_p fix_p fb_p vcmi vhalf 1
rfix_p fix_p vg_p 20g noisy=0
efix_n fix_n fb_n vcmi vhalf 1
rfix_n fix_n vg_n 20g noisy=0

* bench-only fixture of the ripple-reduction loop
* held phases leave its integrator with no dc path, so 100 mohm across each integrating capacitor, over 1000 times
* its impedance at 250 khz, holds vint. the level in series is the integrator's own output common mode over vcmi,
* so the fixture pulls the virtual grounds to vcmi, and noisy=0 keeps it out of the result while gm4 keeps its noise.
elevel_p level_p xrrl.in_p xrrl.xint.cm vcmi 1
rlevel_p level_p xrrl.int_n 100meg noisy=0
elevel_n level_n xrrl.in_n xrrl.xint.cm vcmi 1
rlevel_n level_n xrrl.int_p 100meg noisy=0

.control
option sparse
op
let vsup = v(vdd)
set supply = "$&vsup"
let out_v = abs(v(outp) - v(outn))
let vg_p_mv = 1000 * abs(v(vg_p) - v(vcmi))
let vg_n_mv = 1000 * abs(v(vg_n) - v(vcmi))
echo "op_out_v = $&out_v"
echo "op_vg_mv = $&vg_p_mv"
echo "op_vg_mv = $&vg_n_mv"
let rrl_level = v(xrrl.xint.cm) - v(vcmi)
echo "op_rrl_level_v = $&rrl_level"

* in each held phase, differential injection of voltage and then of current, then the same in common mode
* tian's probe, with middlebrook's combination of the two injections giving the return ratio t
foreach held 1 2
  if $held = 2
    alter @vph1[dc] = 0
    alter @vph2[dc] = $supply
  end

  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = 1
  alter @vprobe_n[acphase] = 180
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0

  * open-loop dc gain of the ota, far below its dominant pole, as its own output over its own input
  ac lin 1 1 1
  let ota_gain = mag((v(outp_a) - v(outn_a)) / (v(vg_p) - v(vg_n)))
  let ota_db = 20 * log10(ota_gain)
  echo "ota_gain_db = $&ota_db"

  ac dec 20 1k 1g
  let tv = -(v(outp_a) - v(outn_a)) / (v(outp) - v(outn))
  set vplot = $curplot

  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  alter @iprobe_n[acphase] = 180
  ac dec 20 1k 1g
  let ib = (i(vprobe_p) - i(vprobe_n)) / 2
  let ti = ib / (1 - ib)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac f_diff when tmag=1 fall=last
  meas ac ph_diff find tph at=f_diff
  let pm = 180 + ph_diff
  let pm = pm - 360 * floor((pm + 180) / 360)
  let f_mhz = f_diff / 1e6
  echo "ugf_diff_mhz = $&f_mhz"
  echo "pm_diff_deg = $&pm"

  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = 1
  alter @vprobe_n[acphase] = 0
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  ac dec 20 1k 1g
  let tv = -(v(outp_a) + v(outn_a)) / (v(outp) + v(outn))
  set vplot = $curplot

  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  alter @iprobe_n[acphase] = 0
  ac dec 20 1k 1g
  let ib = (i(vprobe_p) + i(vprobe_n)) / 2
  let ti = ib / (1 - ib)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac f_cm when tmag=1 fall=last
  meas ac ph_cm find tph at=f_cm
  let pm = 180 + ph_cm
  let pm = pm - 360 * floor((pm + 180) / 360)
  let f_mhz = f_cm / 1e6
  echo "ugf_cm_mhz = $&f_mhz"
  echo "pm_cm_deg = $&pm"
end
.endc
.end
