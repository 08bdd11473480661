* ----------------------------------------------------------------------------------------------
* thd.sp: THD at one input amplitude at the channel f0
* ----------------------------------------------------------------------------------------------
* amp is the peak differential input (60 mV for the thd row). Settles 5 tau (Q / pi f0), then
* 10 periods for the post script.
.param amp=0.06
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vinp ind_p 0 dc 0 ac 0.5 sin(0 {amp/2} 1k)
vinn ind_n 0 dc 0 ac -0.5 sin(0 {-amp/2} 1k)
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
echo "f0 $&f0" > params.txt
let ap = @vinp[sin]
let a1 = ap[1]
alter @vinp[sin] = [ 0 $&a1 $&f0 ]
alter @vinn[sin] = [ 0 -$&a1 $&f0 ]
let tstop = 5 * q / (pi * f0) + 10 / f0
let tstart = tstop - 10.5 / f0
let tmax = 1 / (f0 * 200)
tran $&tmax $&tstop $&tstart $&tmax
let vd = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vd
.endc
.end
