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

* deficit probe: a replica of MPP on copies of its gate-drain (P) and source (PPS) voltages.
* Device probes do not reach into an extracted amp_loop, so the replica's own drain current is
* read. In weak inversion the ripple over the mean does not depend on the replica's I0; the mean
* differs from MPP's by the two units' mismatch. A zero-volt source in the drain would add the
* replica's charging currents (ripple ratio 5 % high at tt).
erps rps 0 xdut.xamp.pps 0 1
erpg rpg 0 xdut.xamp.p 0 1
xrp rpg rpg rps vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.control
save v(bpp) v(bpn) @m.xrp.msky130_fd_pr__pfet_01v8[id]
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
let idef = @m.xrp.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata osc.dat vd idef
.endc
.end
