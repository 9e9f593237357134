cap_array ratio of Cin to Cfb on each side

* Each bottom plate is driven differentially, Cfb in quadrature with Cin, so one virtual-ground
* current gives both capacitors: Cin from its imaginary part and Cfb from its real part.
vcinp cin_p 0 dc 0 ac 1 0
vcinn cin_n 0 dc 0 ac 1 180
vfbp fb_p 0 dc 0 ac 1 90
vfbn fb_n 0 dc 0 ac 1 270
vgp vg_p 0 0
vgn vg_n 0 0
xarray cin_p cin_n fb_p fb_n vg_p vg_n 0 cap_array

.control
ac lin 1 1meg 1meg
let ratio_p = -imag(i(vgp)) / real(i(vgp))
let ratio_n = -imag(i(vgn)) / real(i(vgn))
let cin_p_pf = abs(imag(i(vgp))) / (2 * pi * 1meg) * 1e12
let cfb_p_pf = abs(real(i(vgp))) / (2 * pi * 1meg) * 1e12
let cin_n_pf = abs(imag(i(vgn))) / (2 * pi * 1meg) * 1e12
let cfb_n_pf = abs(real(i(vgn))) / (2 * pi * 1meg) * 1e12
let side_mismatch_pct = (ratio_p / ratio_n - 1) * 100
echo "ratio = $&ratio_p"
echo "ratio = $&ratio_n"
echo "side_mismatch_pct = $&side_mismatch_pct"
echo "cin_p_pf = $&cin_p_pf"
echo "cfb_p_pf = $&cfb_p_pf"
echo "cin_n_pf = $&cin_n_pf"
echo "cfb_n_pf = $&cfb_n_pf"
.endc

.end
