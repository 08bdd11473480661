* ----------------------------------------------------------------------------------------------
* osc.sp: test mode from the settled normal state
* ----------------------------------------------------------------------------------------------
* AC first gives this circuit's normal-mode f0; the channel then runs 40 ms after TEST. The post
* script reads the cycle amplitudes of BP and the amplitude loop's deficit current at lock.
.include $ROOT/benches/osc_fixture.spice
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
