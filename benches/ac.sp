* ----------------------------------------------------------------------------------------------
* ac.sp: small-signal bandpass at trim code 4
* ----------------------------------------------------------------------------------------------
* f0 is the geometric mean of the -3 dB edges; node losses over GQ are 1/gain - 1.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vinp ind_p 0 dc 0 ac 0.5
vinn ind_n 0 dc 0 ac -0.5
.control
save v(bpp) v(bpn)
ac dec 100 100 10k
let h = v(bpp) - v(bpn)
meas ac gpk_db max vdb(h)
let g3 = gpk_db - 3.0103
meas ac f_lo when vdb(h)=g3 rise=1
meas ac f_hi when vdb(h)=g3 fall=1
let f0 = sqrt(f_lo * f_hi)
let q = f0 / (f_hi - f_lo)
echo "f0_hz = $&f0"
echo "q = $&q"
echo "gain_db = $&gpk_db"
let loss_pct = (10^(-gpk_db/20) - 1)*100
echo "loss_pct = $&loss_pct"
let gain = mag(h)
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain
.endc
.end
