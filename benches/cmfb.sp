* ----------------------------------------------------------------------------------------------
* cmfb.sp: loop gain of each common-mode loop in the channel
* ----------------------------------------------------------------------------------------------
* Each CMFB line is broken between the cmfb output (return side, _r) and the load gates it drives
* (injection side, _i): 1e9 H closes the loop at DC, 1 F injects the test signal. The return side
* carries six replica load stacks, so both sides of the break see the gate load. T = -v(r)/v(i).
.include $ROOT/benches/fixture.spice
.param brk_bp=1 brk_lp=0
vtest test_s 0 0
vinp ind_p 0 0
vinn ind_n 0 0
xbias vdd 0 iref trim0 trim1 trim2 test vcm vbpt vbpc vbnc vbg iamp bias
xg2 vdd 0 bpp bpn lpp lpn vbpt vbpc vbg vbnc vcmlp_i gm_int
xg1 vdd 0 lpn lpp bpp bpn vbpt vbpc vbg vbnc vcmbp_i gm_int
xgq vdd 0 inp inn bpp bpn dqp dqn vtq vbpc vbg vbnc gm_damp
xamp vdd 0 test dqp dqn bpp bpn lpp lpn vbpt iamp vtq vcm amp_loop
xcmbp vdd 0 bpp bpn vcm vbpt vbpc vbg vcmbp_r cmfb
xcmlp vdd 0 lpp lpn vcm vbpt vbpc vbg vcmlp_r cmfb
xcbp bpp bpn 0 cint
xclp lpp lpn 0 cint
cloadp bpp 0 1p
cloadn bpn 0 1p
* return-side load: the gates of gm_int's six load stacks, drains held at VCM
.include $ROOT/benches/load_stack.spice
ercm vcmr 0 vcm 0 1
xrbp1 vcmr vcmbp_r vbnc 0 load_stack
xrbp2 vcmr vcmbp_r vbnc 0 load_stack
xrbp3 vcmr vcmbp_r vbnc 0 load_stack
xrbp4 vcmr vcmbp_r vbnc 0 load_stack
xrbp5 vcmr vcmbp_r vbnc 0 load_stack
xrbp6 vcmr vcmbp_r vbnc 0 load_stack
xrlp1 vcmr vcmlp_r vbnc 0 load_stack
xrlp2 vcmr vcmlp_r vbnc 0 load_stack
xrlp3 vcmr vcmlp_r vbnc 0 load_stack
xrlp4 vcmr vcmlp_r vbnc 0 load_stack
xrlp5 vcmr vcmlp_r vbnc 0 load_stack
xrlp6 vcmr vcmlp_r vbnc 0 load_stack
* probes: broken (1e9 H, 1 F) where brk=1, closed (1 pH, 1 aF) where brk=0
lbrk_bp vcmbp_r vcmbp_i {1e9*brk_bp + 1e-12}
cinj_bp vcmbp_i ac_bp {1*brk_bp + 1e-18}
vac_bp ac_bp 0 dc 0 ac 1
lbrk_lp vcmlp_r vcmlp_i {1e9*brk_lp + 1e-12}
cinj_lp vcmlp_i ac_lp {1*brk_lp + 1e-18}
vac_lp ac_lp 0 dc 0 ac 1
.control
* the margins come from the loop gains written here (python3 -m measure loop_cm): T > 0 at low
* frequency is negative feedback; a negative T there latches, whatever its phase does later. The
* node's CM at the operating point of each run goes to params.txt: a loop that holds it far from
* VCM is latched or railed, and its small-signal gain says nothing.
set wr_singlescale
set wr_vecnames
save v(vcmbp_r) v(vcmbp_i) v(vcmlp_r) v(vcmlp_i) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm)
alterparam brk_bp = 1
alterparam brk_lp = 0
reset
op
let cm_err = ((v(bpp) + v(bpn))/2 - v(vcm))*1e3
echo "op_cm_bp_mv $&cm_err" > params.txt
ac dec 50 1 10meg
let tl = -v(vcmbp_r) / v(vcmbp_i)
let tr = real(tl)
let ti = imag(tl)
wrdata loop_bp.dat tr ti
destroy all
alterparam brk_lp = 1
alterparam brk_bp = 0
reset
op
let cm_err = ((v(lpp) + v(lpn))/2 - v(vcm))*1e3
echo "op_cm_lp_mv $&cm_err" >> params.txt
ac dec 50 1 10meg
let tl = -v(vcmlp_r) / v(vcmlp_i)
let tr = real(tl)
let ti = imag(tl)
wrdata loop_lp.dat tr ti
destroy all
.endc
.end
