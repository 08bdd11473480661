* ----------------------------------------------------------------------------------------------
* noise.sp: input-referred output noise, 100 Hz to 10 kHz
* ----------------------------------------------------------------------------------------------
* Default solver: KLU breaks .noise.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vin ind 0 dc 0 ac 1
ebp ind_p 0 ind 0 0.5
ebn ind_n 0 ind 0 -0.5
.control
noise v(bpp,bpn) vin dec 50 100 10k
* the integrated figures are in the second plot that noise makes; its name varies with the
* plots before it, so take the current plot's name
let vn_out = onoise_total * 1e6
set vn_out_v = $&vn_out
* the spectrum is in the plot before it
setplot previous
set spectrum_plot = $curplot
ac dec 100 100 10k
let hm = mag(v(bpp) - v(bpn))
meas ac gpk max hm
let vn_in = $vn_out_v / gpk
echo "vn_out_uvrms = $vn_out_v"
echo "gain_pk = $&gpk"
echo "vn_in_uvrms = $&vn_in"

* input-referred density over the spectrum plot's own frequencies
set gpk_v = $&gpk
setplot $spectrum_plot
let vn_in_density = onoise_spectrum / $gpk_v
set wr_singlescale
set wr_vecnames
wrdata noise.dat vn_in_density
.endc
.end
