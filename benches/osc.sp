* ----------------------------------------------------------------------------------------------
* osc.sp: test mode from the settled normal state
* ----------------------------------------------------------------------------------------------
* AC first gives this circuit's normal-mode f0. TEST rises at 1 ms with a 5 mV differential input
* step, and the channel runs 40 ms; the post script reads the cycle amplitudes of BP and the
* amplitude loop's deficit current (the MPP diode of amp_loop) at lock.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 pwl(0 0 1m 0 1.001m {vdd})
vinp ind_p 0 dc 0 ac 0.5 pwl(0 0 1m 0 1.001m 2.5m)
vinn ind_n 0 dc 0 ac -0.5 pwl(0 0 1m 0 1.001m -2.5m)
.control
save v(bpp) v(bpn) @m.xdut.xamp.xmpp.msky130_fd_pr__pfet_01v8[id]
ac dec 100 100 10k
let h = v(bpp) - v(bpn)
meas ac gpk_db max vdb(h)
let g3 = gpk_db - 3.0103
meas ac f_lo when vdb(h)=g3 rise=1
meas ac f_hi when vdb(h)=g3 fall=1
let f0 = sqrt(f_lo * f_hi)
echo "f0 $&f0" > params.txt
echo "t_on 1e-3" >> params.txt
tran 5u 41m 0 5u
let vd = v(bpp) - v(bpn)
let idef = @m.xdut.xamp.xmpp.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata osc.dat vd idef
.endc
.end
