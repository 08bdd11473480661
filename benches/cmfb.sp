* Golwen cmfb: loop gain of each common-mode loop. The leaf cells are wired here as in
* cells/channel.spice, except that each CMFB output line is broken between the cmfb cell
* (return side, _r) and the load gates it drives (injection side, _i): a large inductor closes the
* loop at DC, a large capacitor injects the AC test signal at the load gates. T = -v(r)/v(i);
* phase margin = 180 deg + phase(T) at |T| = 1, the phase taken from DC (0 deg for negative
* feedback). A loop whose gain never reaches 1 shows no margin and prints 0 with a note.
.include $ROOT/benches/fixture.spice
.param brk_bp=1 brk_lp=0
vtest test_s 0 0
vinp ind_p 0 0
vinn ind_n 0 0
xbias vdd 0 iref trim0 trim1 trim2 test vcm vbpt vbpc vbnc vbg vbpr iamp bias
xg2 vdd 0 bpp bpn lpp lpn vbpt vbpc vbg vbnc vcmlp_i gm_int
xg1 vdd 0 lpn lpp bpp bpn vbpt vbpc vbg vbnc vcmbp_i gm_int
xgq vdd 0 inp inn bpp bpn dqp dqn vtq vbpc vbg vbnc gm_damp
xamp vdd 0 test dqp dqn bpp bpn vbpt vbpr iamp vtq amp_loop
xcmbp vdd 0 bpp bpn vcm vbpt vbpc vbg vcmbp_r cmfb
xcmlp vdd 0 lpp lpn vcm vbpt vbpc vbg vcmlp_r cmfb
xcbp bpp bpn 0 cint
xclp lpp lpn 0 cint
cloadp bpp 0 1p
cloadn bpn 0 1p
* probes: broken (1e9 H, 1 F) where brk=1, closed (1 pH, 1 aF) where brk=0
lbrk_bp vcmbp_r vcmbp_i {1e9*brk_bp + 1e-12}
cinj_bp vcmbp_i ac_bp {1*brk_bp + 1e-18}
vac_bp ac_bp 0 dc 0 ac 1
lbrk_lp vcmlp_r vcmlp_i {1e9*brk_lp + 1e-12}
cinj_lp vcmlp_i ac_lp {1*brk_lp + 1e-18}
vac_lp ac_lp 0 dc 0 ac 1
.control
save v(vcmbp_r) v(vcmbp_i) v(vcmlp_r) v(vcmlp_i)
alterparam brk_bp = 1
alterparam brk_lp = 0
reset
ac dec 50 1 10meg
let tl = -v(vcmbp_r) / v(vcmbp_i)
let tdb = vdb(tl)
let ph = 180 / pi * cph(tl)
if ph[0] > 90
  let ph = ph - 360
end
let gdc = tdb[0]
echo "dcgain_bp_db = $&gdc"
if gdc > 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find ph at=ugf
  let pm = 180 + phu
  echo "ugf_bp_hz = $&ugf"
  echo "pm_bp_deg = $&pm"
else
  echo "note: the bp common-mode loop gain stays below 1: no margin to show"
  echo "pm_bp_deg = 0"
end
destroy all
alterparam brk_lp = 1
alterparam brk_bp = 0
reset
ac dec 50 1 10meg
let tl = -v(vcmlp_r) / v(vcmlp_i)
let tdb = vdb(tl)
let ph = 180 / pi * cph(tl)
if ph[0] > 90
  let ph = ph - 360
end
let gdc = tdb[0]
echo "dcgain_lp_db = $&gdc"
if gdc > 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find ph at=ugf
  let pm = 180 + phu
  echo "ugf_lp_hz = $&ugf"
  echo "pm_lp_deg = $&pm"
else
  echo "note: the lp common-mode loop gain stays below 1: no margin to show"
  echo "pm_lp_deg = 0"
end
destroy all
.endc
.end
