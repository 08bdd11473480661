* ----------------------------------------------------------------------------------------------
* blk_amp_loop.sp: amp_loop on a behavioural resonator
* ----------------------------------------------------------------------------------------------
* The real bias cell gives IAMP, VBPT and VCM. The resonator is a bench model: ideal
* integrators (LP in quadrature with BP), node loss gl, and GQ from three real tail units on VTQ
* through a tanh-limited B-source.
.param code=4
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.param gint = 151n
.param cnode = 24p
.param gl = 1.5n
.param gq0 = 75n
.param vlin = 0.4
.param tton = 1m

* supplies: the cell has its own VDD source so that its current is measured alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref vdd iref {10n*ptat}

* pins: 0/VDD through 1 kohm; TEST rises with a 1 us edge
vtr0 tr0s 0 {vdd*b0}
vtr1 tr1s 0 {vdd*b1}
vtr2 tr2s 0 {vdd*b2}
rtr0 tr0s trim0 1k
rtr1 tr1s trim1 1k
rtr2 tr2s trim2 1k
vtest testsrc 0 pwl(0 0 {tton} 0 {tton+1u} {vdd})
rtest testsrc test 1k

* bias
xb vdd 0 iref trim0 trim1 trim2 test vcm vbpt vbpc vbnc vbg iamp bias

* resonator nodes sit at VCM through a bench buffer; nothing is drawn from the pin
ebuf vcmn 0 vcm 0 1

* the cell, its BP and DQ pins through zero-volt sources for the normal-mode admittance
vabp bpp bppx dc 0 ac 0
vabn bpn bpnx dc 0 ac 0
vadp dqp dqpx dc 0 ac 0
vadn dqn dqnx dc 0 ac 0
xdut vddc 0 test dqpx dqnx bppx bpnx lpp lpn vbpt iamp vtq vcm amp_loop

* GQ': three tail units on VTQ, drain held at 1.5 V; the pair current follows their sum
xmt dtail vtq vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=3
vtd dtail 0 1.5
* gm_damp: OUTP sources more current when FBP falls; straight crossbar gives damping GQ
bqp 0 dqp i = -{gq0/20n*vlin/2}*i(vtd)*tanh((v(bpp)-v(bpn))/{vlin})
bqn 0 dqn i =  {gq0/20n*vlin/2}*i(vtd)*tanh((v(bpp)-v(bpn))/{vlin})
* the DQ nodes see a little capacitance (gm_damp's output)
cdqp dqp 0 20f
cdqn dqn 0 20f

* resonator: G1 LP -> BP inverting, G2 BP -> LP; nodes at VCM through the loss gl
bg1p 0 bpp i = -{gint/2}*(v(lpp)-v(lpn))
bg1n 0 bpn i =  {gint/2}*(v(lpp)-v(lpn))
bg2p 0 lpp i =  {gint/2}*(v(bpp)-v(bpn))
bg2n 0 lpn i = -{gint/2}*(v(bpp)-v(bpn))
cbpp bpp 0 {cnode}
cbpn bpn 0 {cnode}
clpp lpp 0 {cnode}
clpn lpn 0 {cnode}
rbpp bpp vcmn {1/gl}
rbpn bpn vcmn {1/gl}
rlpp lpp vcmn {1/gl}
rlpn lpn vcmn {1/gl}
* 5 mV differential step with TEST rising: 60 fC a side in 1 us
ikp 0 bpp pwl(0 0 {tton} 0 {tton+0.1u} 60n {tton+1.1u} 60n {tton+1.2u} 0)
ikn bpn 0 pwl(0 0 {tton} 0 {tton+0.1u} 60n {tton+1.1u} 60n {tton+1.2u} 0)

.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16
.save v(bpp) v(bpn) i(vtd) i(vddc) v(vtq) v(xdut.va) v(xdut.p) i(vabp) i(vabn)
.tran 2u 41m 0 4u

.control
* normal-mode load on each BP pin at 1 kHz. The source's AC sets the pin to -1 V, and its DQ pin
* moves with it, so the crossbar carries no current and only amp_loop's own load is read.
op
alter vabp acmag=1
alter vadp acmag=1
ac lin 1 1k 1k
let ybp = -i(vabp)
let gbp = real(ybp)*1e12
let cbp = imag(ybp)/(2*pi*1000)*1e15
set gbp_s = "$&gbp"
set cbp_s = "$&cbp"
alter vabp acmag=0
alter vadp acmag=0
alter vabn acmag=1
alter vadn acmag=1
ac lin 1 1k 1k
let ybn = -i(vabn)
let gbn = real(ybn)*1e12
let cbn = imag(ybn)/(2*pi*1000)*1e15
set gbn_s = "$&gbn"
set cbn_s = "$&cbn"
let cmax = cbn
let gmax = gbn
if $cbp_s > cbn
  let cmax = $cbp_s
end
if $gbp_s > gbn
  let gmax = $gbp_s
end
set cmax_s = "$&cmax"
set gmax_s = "$&gmax"
alter vabn acmag=0
alter vadn acmag=0

run
let tton = 1m
let vd = v(bpp) - v(bpn)
let itail = i(vtd)
let iddc = -i(vddc)
meas tran idd_n avg iddc from=0.2m to=0.9m
* period near the end: ten rising zero crossings
let tend = 41m
meas tran tz1 when vd=0 rise=1 from=29m
meas tran tz11 when vd=0 rise=11 from=29m
let per = (tz11 - tz1)/10
* cycle amplitudes, (max - min)/2 per period, from TEST rising to the end
let ncyc = floor((tend - tton) / per)
let amps = vector(ncyc)
let tcyc = vector(ncyc)
let k = 0
let ok = 1
while k < ncyc
  let ta = tton + 5u + k*per
  let tb = ta + per
  let vmx = 0
  let vmn = 0
  meas tran vmx max vd from=$&ta to=$&tb
  meas tran vmn min vd from=$&ta to=$&tb
  let amps[k] = (vmx - vmn)/2
  let tcyc[k] = tb
  let k = k + 1
end
* final amplitude: mean of the last ten cycles; ripple: their spread over the mean
let last = amps[ncyc-10,ncyc-1]
let afin = mean(last)
let ripple = (maximum(last) - minimum(last))/afin*100
let ovs = (maximum(amps)/afin - 1)*100
if ovs < 0
  let ovs = 0
end
* settle: end of the last cycle outside +-2 % of the final amplitude, from TEST rising
let ts = 0
let k = 0
while k < ncyc
  if abs(amps[k]/afin - 1) > 0.02
    let ts = tcyc[k] - tton
  end
  let k = k + 1
end
let tq1 = tcyc[ncyc-11]
let tq2 = tcyc[ncyc-1]
meas tran itq avg itail from=$&tq1 to=$&tq2
let settle_ms = ts*1e3
let amp_mv = afin*1e3
let ripple_pct = ripple
let overshoot_pct = ovs
let idd_normal_na = idd_n*1e9
let itq_lock_na = itq/3*1e9
echo "settle_ms = $&settle_ms"
echo "amp_mv = $&amp_mv"
echo "ripple_pct = $&ripple_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "idd_normal_na = $&idd_normal_na"
echo "itq_lock_na = $&itq_lock_na"
echo "period_us = $&per"
echo "gin_bpp_ps = $gbp_s"
echo "gin_bpn_ps = $gbn_s"
echo "cin_bpp_ff = $cbp_s"
echo "cin_bpn_ff = $cbn_s"
echo "gin_max_ps = $gmax_s"
echo "cin_max_ff = $cmax_s"
.endc
.end
