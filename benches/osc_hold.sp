* ----------------------------------------------------------------------------------------------
* osc_hold.sp: test mode held for 400 ms
* ----------------------------------------------------------------------------------------------
* The same start as osc, recorded until the amplitude has stopped, so that settling is read
* against the amplitude at the end of a long test. The offset memory's hold node CMG is printed
* from 45 ms after TEST to the end.
.include $ROOT/benches/osc_fixture.spice
.control
save v(bpp) v(bpn) v(xdut.xamp.cmg) @m.xrp.msky130_fd_pr__pfet_01v8[id]
ac dec 100 100 10k
let h = v(bpp) - v(bpn)
meas ac gpk_db max vdb(h)
let g3 = gpk_db - 3.0103
meas ac f_lo when vdb(h)=g3 rise=1
meas ac f_hi when vdb(h)=g3 fall=1
let f0 = sqrt(f_lo * f_hi)
echo "f0 $&f0" > params.txt
echo "t_on 1e-3" >> params.txt
tran 10u 401m 0 10u
meas tran cmg_early find v(xdut.xamp.cmg) at=46m
meas tran cmg_end find v(xdut.xamp.cmg) at=401m
let cmg_drift_mv = (cmg_end - cmg_early) * 1e3
echo "cmg_drift_mv = $&cmg_drift_mv"
let vd = v(bpp) - v(bpn)
let idef = @m.xrp.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata osc.dat vd idef
.endc
.end
