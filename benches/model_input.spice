meiro-chop model: sense lines, choppers and capacitor array with the phases held

* vin drives the p sense line from the 0.9 v common mode, and vout the feedback chopper from vdd/2.
* the virtual grounds are held by sources, whose currents give the capacitances.

* supplies and held phases
vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

* sense lines, 200 ohm and 0.5 pf each, as the noise bench has them
vcm cm 0 0.9
vin cm inp_s dc 0 ac 1
rline_p inp_s inp sky130_fd_pr__res_generic_m1 w=1 l=1550
rline_n cm inn sky130_fd_pr__res_generic_m1 w=1 l=1550
xcline_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcline_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* a copy of one sense line at 1 v, for its resistance at the corner's temperature
vprobe probe_line 0 1
rprobe probe_line 0 sky130_fd_pr__res_generic_m1 w=1 l=1550

* outputs at vdd/2
vhalf half 0 {vdd/2}
vout half outp dc 0 ac 0
eout_n outn 0 half outp 1

xchop_in inp inn cin_p cin_n ph1 ph2 vdd 0 chopper
xchop_fb outn outp fb_p fb_n ph1 ph2 vdd 0 chopper
xcaps cin_p cin_n fb_p fb_n vg_p vg_n 0 cap_array

* virtual grounds
vvg_p vg_p 0 dc {vdd/2} ac 0
vvg_n vg_n 0 dc {vdd/2} ac 0

.control
option sparse
set filetype=ascii
op
let rline = 1 / abs(i(vprobe))
echo "input_rline_ohm = $&rline"

* noise of the input path and of the feedback path at 250 khz
noise v(cin_p, cin_n) vin lin 3 249k 251k 1
setplot noise1
write input_spot.raw
alter @vin[acmag] = 0
alter @vout[acmag] = 1
noise v(fb_p, fb_n) vout lin 3 249k 251k 1
setplot noise3
write feedback_spot.raw

* cin and cfb of the p side, each from the virtual-ground current over its own plate's voltage
alter @vin[acmag] = 1
alter @vout[acmag] = 0
ac lin 1 250k 250k
let cin_f = abs(imag(i(vvg_p) / v(cin_p))) / (2 * pi * 250k)
echo "input_cin_f = $&cin_f"
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 250k 250k
let cfb_f = abs(imag(i(vvg_p) / v(fb_p))) / (2 * pi * 250k)
echo "input_cfb_f = $&cfb_f"
.endc
.end
