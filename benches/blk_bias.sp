* blk_bias: the bias cell alone, from a 100 us VDD ramp, at trim codes 0, 4, 7 and TEST 0/1.
* Prints vcm_below_vdd_v, vs_minus_vcm_v, itail_na (code 4) and itail_c0_na, itail_c7_na,
* vsd_tail_v, vds_load_v, idd_na (bias alone, IREF included), iamp_na (TEST=1), iamp_off_na
* (TEST=0), vbpr_minus_vbpt_v (TEST=1), vdd_minus_vbpr_v (TEST=0), vcm_settle_us, and VCM and
* the tail V_SD at codes 0 and 7 (vcm_below_vdd_c0_v, vcm_below_vdd_c7_v, vsd_tail_c7_v).
.param code=4 tst=0
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)'
* supply ramps 0 -> vdd in 100 us; the bias has its own rail so that idd is the bias alone
vddb vddb 0 pwl(0 0 100u {vdd})
vddx vddx 0 pwl(0 0 100u {vdd})
* IREF: 10 nA x ptat from the bias cell's own VDD rail into its IREF pin
iref vddb iref {10n*ptat}
* TRIM and TEST: 0/VDD levels through 1 kohm, 1 us edges after the ramp
vtr0 tr0s 0 pwl(0 0 100u 0 101u {vdd*b0})
vtr1 tr1s 0 pwl(0 0 100u 0 101u {vdd*b1})
vtr2 tr2s 0 pwl(0 0 100u 0 101u {vdd*b2})
vtst tsts 0 pwl(0 0 100u 0 101u {vdd*tst})
rtr0 tr0s tr0 1k
rtr1 tr1s tr1 1k
rtr2 tr2s tr2 1k
rtst tsts tst 1k
xb vddb 0 iref tr0 tr1 tr2 tst vcm vbpt vbpc vbnc vbg vbpr iamp bias
* IAMP pin held at 1.0 V (inside 0.3 V .. VDD - 0.4 V)
vamp iamp 0 1.0
* bench buffer of VCM (ideal, outside the cell)
ebuf vcmb 0 vcm 0 1
* one tail unit + cascode into a node held at VCM + 0.2 V: itail, vsd_tail
xt1 ts1 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc1 td1 vbpc ts1 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
evs1 td1 0 vol='v(vcm)+0.2'
* replica input units: two separate W=10 L=1 units, bulk at VCM, gate VBG, fed by 3 tail stacks
* (1.5 tail units each), drains at VCM
xt2 ts2 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc2 srep vbpc ts2 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xt3 ts3 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc3 srep vbpc ts3 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xt4 ts4 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc4 srep vbpc ts4 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xin1 drep vbg srep vcmb sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xin2 drep vbg srep vcmb sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cs srep 0 50f
edr drep 0 vcm 0 1
* load unit + cascode on a load-unit diode carrying one tail unit, drain held at VCM: vds_load
xt5 ts5 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc5 vcmf vbpc ts5 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xld vcmf vcmf 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xl ls vcmf 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xlc ld vbnc ls 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
eld ld 0 vcm 0 1
.control
set num_threads=1
save v(vddb) v(vcm) v(vbpt) v(vbpc) v(vbnc) v(vbg) v(vbpr) v(srep) v(ts1) v(ls) i(vddb) i(evs1) i(vamp)
* --- code 4, TEST = 0: the full ramp, then settled figures over 2.5 .. 3 ms
tran 2u 3m 0 10u
let vcm_below_vdd_v = -1
let vs_minus_vcm_v = -1
let itail_na = -1
let vsd_tail_v = -1
let vds_load_v = -1
let idd_na = -1
let iamp_off_na = -1
let vdd_minus_vbpr_v = -1
let vcm_settle_us = -1
let dv1 = v(vddb)-v(vcm)
meas tran m_vcmb avg dv1 from=2.5m to=3m
let dv2 = v(srep)-v(vcm)
meas tran m_vs avg dv2 from=2.5m to=3m
meas tran m_it avg i(evs1) from=2.5m to=3m
let dv3 = v(vddb)-v(ts1)
meas tran m_vsd avg dv3 from=2.5m to=3m
meas tran m_vds avg v(ls) from=2.5m to=3m
meas tran m_idd avg i(vddb) from=2.5m to=3m
meas tran m_iam avg i(vamp) from=2.5m to=3m
let dv4 = v(vddb)-v(vbpr)
meas tran m_vbpr avg dv4 from=2.5m to=3m
meas tran m_vcmf find v(vcm) at=3m
let vcm_below_vdd_v = m_vcmb
let vs_minus_vcm_v = m_vs
let itail_na = m_it*1e9
let vsd_tail_v = m_vsd
let vds_load_v = m_vds
let idd_na = -m_idd*1e9
let iamp_off_na = abs(m_iam)*1e9
let vdd_minus_vbpr_v = m_vbpr
let vlo = m_vcmf - 0.01
let vhi = m_vcmf + 0.01
meas tran m_set when v(vcm)=vlo rise=last
if m_set > 0
  let vcm_settle_us = m_set*1e6
end
echo "vcm_below_vdd_v = $&vcm_below_vdd_v"
echo "vs_minus_vcm_v = $&vs_minus_vcm_v"
echo "itail_na = $&itail_na"
echo "vsd_tail_v = $&vsd_tail_v"
echo "vds_load_v = $&vds_load_v"
echo "idd_na = $&idd_na"
echo "iamp_off_na = $&iamp_off_na"
echo "vdd_minus_vbpr_v = $&vdd_minus_vbpr_v"
echo "vcm_settle_us = $&vcm_settle_us"
* --- codes 0 and 7: tail current, TEST = 0
let itail_c0_na = -1
alterparam code=0
reset
tran 2u 3m 0 10u
meas tran m_it0 avg i(evs1) from=2.5m to=3m
let itail_c0_na = m_it0*1e9
echo "itail_c0_na = $&itail_c0_na"
let vcm_below_vdd_c0_v = -1
let dv6 = v(vddb)-v(vcm)
meas tran m_vc0 avg dv6 from=2.5m to=3m
let vcm_below_vdd_c0_v = m_vc0
echo "vcm_below_vdd_c0_v = $&vcm_below_vdd_c0_v"
let itail_c7_na = -1
alterparam code=7
reset
tran 2u 3m 0 10u
meas tran m_it7 avg i(evs1) from=2.5m to=3m
let itail_c7_na = m_it7*1e9
echo "itail_c7_na = $&itail_c7_na"
let vcm_below_vdd_c7_v = -1
let vsd_tail_c7_v = -1
let dv7 = v(vddb)-v(vcm)
meas tran m_vc7 avg dv7 from=2.5m to=3m
let dv8 = v(vddb)-v(ts1)
meas tran m_vsd7 avg dv8 from=2.5m to=3m
let vcm_below_vdd_c7_v = m_vc7
let vsd_tail_c7_v = m_vsd7
echo "vcm_below_vdd_c7_v = $&vcm_below_vdd_c7_v"
echo "vsd_tail_c7_v = $&vsd_tail_c7_v"
* --- code 4, TEST = 1: IAMP on, VBPR = VBPT
let iamp_na = -1
let vbpr_minus_vbpt_v = -1
let idd_test_na = -1
alterparam code=4
alterparam tst=1
reset
tran 2u 3m 0 10u
meas tran m_ia1 avg i(vamp) from=2.5m to=3m
let dv5 = v(vbpr)-v(vbpt)
meas tran m_vr1 avg dv5 from=2.5m to=3m
meas tran m_idd1 avg i(vddb) from=2.5m to=3m
let iamp_na = m_ia1*1e9
let vbpr_minus_vbpt_v = abs(m_vr1)
let idd_test_na = -m_idd1*1e9
echo "iamp_na = $&iamp_na"
echo "vbpr_minus_vbpt_v = $&vbpr_minus_vbpt_v"
echo "idd_test_na = $&idd_test_na"
.endc
.end
