* ----------------------------------------------------------------------------------------------
* thd.sp: THD at one input amplitude at the channel f0
* ----------------------------------------------------------------------------------------------
* amp is the peak differential input (60 mV for the thd row). The envelope settles 12 tau
* (tau = Q / pi f0) before the last 10 periods, which the post script reads; at 5 tau the
* start-up's remainder set a floor near 0.016%.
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
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

* ---- zero-signal common modes ----
op
let cm_bp0 = (v(bpp) + v(bpn)) / 2
let cm_lp0 = (v(xdut.lpp) + v(xdut.lpn)) / 2
set cm_s = "cm_bp0 $&cm_bp0"
set cl_s = "cm_lp0 $&cm_lp0"
destroy all

* ---- f0 of this circuit ----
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
echo "$cm_s" >> params.txt
echo "$cl_s" >> params.txt

* ---- tone at f0 ----
let ap = @vinp[sin]
let a1 = ap[1]
alter @vinp[sin] = [ 0 $&a1 $&f0 ]
alter @vinn[sin] = [ 0 -$&a1 $&f0 ]
let tstop = 12 * q / (pi * f0) + 10 / f0
let tstart = tstop - 10.5 / f0
let tmax = 1 / (f0 * 200)
tran $&tmax $&tstop $&tstart $&tmax
let vd = v(bpp) - v(bpn)
let cm_bp = (v(bpp) + v(bpn)) / 2
let cm_lp = (v(xdut.lpp) + v(xdut.lpn)) / 2
set wr_singlescale
set wr_vecnames
wrdata thd.dat vd cm_bp cm_lp
.endc
.end
