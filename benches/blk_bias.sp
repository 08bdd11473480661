* ---------------------------------------------------------------------------------------------
* blk_bias.sp: the bias cell alone, every trim code
* ---------------------------------------------------------------------------------------------
.param code=4 tst=0
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)'

* supplies: the cell on its own rail, the replicas on another
vddb vddb 0 dc {vdd} pwl(0 0 100u {vdd})
vddx vddx 0 dc {vdd} pwl(0 0 100u {vdd})
iref vddb iref {10n*ptat}

* pins: 0/VDD through 1 kohm
vtr0 tr0s 0 dc {vdd*b0} pwl(0 0 100u 0 101u {vdd*b0})
vtr1 tr1s 0 dc {vdd*b1} pwl(0 0 100u 0 101u {vdd*b1})
vtr2 tr2s 0 dc {vdd*b2} pwl(0 0 100u 0 101u {vdd*b2})
vtst tsts 0 dc {vdd*tst} pwl(0 0 100u 0 101u {vdd*tst})
rtr0 tr0s tr0 1k
rtr1 tr1s tr1 1k
rtr2 tr2s tr2 1k
rtst tsts tst 1k
xb vddb 0 iref tr0 tr1 tr2 tst vcm vbpt vbpc vbnc vbg iamp bias

* the kit's mismatch switch, read by the control block
vmm mmflag 0 dc {MC_MM_SWITCH}
rmm mmflag 0 1meg

* IAMP pin held at 1.0 V; VCM through a bench buffer
vamp iamp 0 1.0
ebuf vcmb 0 vcm 0 1

* gm_int replica: three tail stacks into two input units, bulks and drains at VCM
xt1 ts1 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc1 srep1 vbpc ts1 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vmt srep1 srep 0
xt2 ts2 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc2 srep vbpc ts2 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xt3 ts3 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc3 srep vbpc ts3 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xin1 srep vbg drep vcmb sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xin2 srep vbg drep vcmb sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
edr drep 0 vcm 0 1

* load stack on a load diode that carries one tail unit, drain held at VCM
xt5 ts5 vbpt vddx vddx sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc5 vcmf vbpc ts5 vddx sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xld1 vcmf vcmf ldm 0 sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xld2 ldm vcmf 0 0 sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xl1 ls vcmf lm 0 sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xl2 lm vcmf 0 0 sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlc ld vbnc ls 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
eld ld 0 vcm 0 1

.control
set num_threads=1
op
set vdd_s = "$&v(vddb)"
destroy all
let vdd_v = $vdd_s

* ---- every code: operating points, bit 0 outside, bits 1 and 2 swept ---------------------------
let itail = vector(8)
let vgap = vector(8)
let vsdt = vector(8)
let vsdc = vector(8)
let vfb = vector(8)
let vdsl = vector(8)
let b = 0
while b < 2
  let lv0 = vdd_v * b
  alter vtr0 dc = $&lv0
  dc vtr1 0 $&vdd_v $&vdd_v vtr2 0 $&vdd_v $&vdd_v
  let j = 0
  while j < 4
    let k = b + 2 * j
    let itail[k] = i(vmt)[j]
    let vgap[k] = v(vddb)[j] - v(vcm)[j]
    let vsdt[k] = v(vddx)[j] - v(ts1)[j]
    let vsdc[k] = v(ts1)[j] - v(srep)[j]
    let vfb[k] = v(srep)[j] - v(vcm)[j]
    let vdsl[k] = v(ls)[j]
    let it_k = itail[k] * 1e9
    let t_k = vsdt[k]
    let c_k = vsdc[k]
    let f_k = vfb[k]
    let l_k = vdsl[k]
    let vcm_k = v(vcm)[j]
    let vbpc_k = v(vbpc)[j]
    let vbg_k = v(vbg)[j]
    echo "op code $&k: itail_na $&it_k vcm $&vcm_k vbpc $&vbpc_k vbg $&vbg_k"
    echo "op code $&k: vsd tail $&t_k cascode $&c_k input $&f_k load $&l_k"
    let j = j + 1
  end
  destroy all
  let b = b + 1
end
let itail = abs(itail)
let ratio = vector(7)
let k = 0
while k < 7
  let ratio[k] = itail[k+1] / itail[k]
  let k = k + 1
end
let itail_c0_na = itail[0] * 1e9
let itail_na = itail[4] * 1e9
let itail_c7_na = itail[7] * 1e9
let step_max_pct = (maximum(ratio) - 1) * 100
let step_min_pct = (minimum(ratio) - 1) * 100
let vcm_below_vdd_max_v = maximum(vgap)
let vcm_below_vdd_min_v = minimum(vgap)
let vsd_tail_min_v = minimum(vsdt)
let vsd_casc_min_v = minimum(vsdc)
let vs_minus_vcm_v = vfb[4]
let vs_minus_vcm_min_v = minimum(vfb)
let vs_minus_vcm_max_v = maximum(vfb)
let vds_load_min_v = minimum(vdsl)
echo "itail_c0_na = $&itail_c0_na"
echo "itail_na = $&itail_na"
echo "itail_c7_na = $&itail_c7_na"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "vcm_below_vdd_min_v = $&vcm_below_vdd_min_v"
echo "vcm_below_vdd_max_v = $&vcm_below_vdd_max_v"
echo "vsd_tail_min_v = $&vsd_tail_min_v"
echo "vsd_casc_min_v = $&vsd_casc_min_v"
echo "vs_minus_vcm_v = $&vs_minus_vcm_v"
echo "vs_minus_vcm_min_v = $&vs_minus_vcm_min_v"
echo "vs_minus_vcm_max_v = $&vs_minus_vcm_max_v"
echo "vds_load_min_v = $&vds_load_min_v"

* ---- the corner's own figures: IAMP and the start from a supply ramp --------------------------------
* A mismatch sample needs only the trim steps above, so it stops here.
let sample = @vmm[dc]
if sample < 0.5

* ---- code 4, TEST = 1: IAMP --------------------------------------------------------------------
alter vtr0 dc = 0
alter vtr1 dc = 0
alter vtr2 dc = $&vdd_v
alter vtst dc = $&vdd_v
op
let iamp_na = i(vamp) * 1e9
echo "iamp_na = $&iamp_na"
destroy all

* ---- code 4, TEST = 0: from the supply ramp -------------------------------------------------
tran 2u 3m 0 10u
meas tran m_idd avg i(vddb) from=2.5m to=3m
meas tran m_iam avg i(vamp) from=2.5m to=3m
meas tran m_vcmf find v(vcm) at=3m
let vlo = m_vcmf - 0.01
meas tran m_set when v(vcm)=vlo rise=last
let idd_na = -m_idd * 1e9
let iamp_off_na = abs(m_iam) * 1e9
let vcm_settle_us = m_set * 1e6
echo "idd_na = $&idd_na"
echo "iamp_off_na = $&iamp_off_na"
echo "vcm_settle_us = $&vcm_settle_us"
end
.endc
.end
