* ============================================================================
* cmfb_alone.sp: cmfb common-mode loop on a stand-in integrator node
* ============================================================================
* The loop is broken on VCMFB. The return side (vfb, the cmfb's output) carries replica load
* gates; the injection side (vg) drives the node's load gates through 1 F, and 1 GH closes the
* loop at DC. T = -v(vfb)/v(vg); phase margin = 180 deg + phase(T) at |T| = 1.

.param iu = {6.7n*ptat}

vdd    vdd  0    {vdd}

* ---- units, with the kit symbol's junction areas ---------------------------
.subckt tail_unit d g s b
xm d g s b sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
.subckt tail_cascode d g s b
xm d g s b sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
.subckt input_unit cs g out b
xm cs g out b sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
.ends
.include $ROOT/benches/load_stack.spice

* ---- stand-in bias lines ---------------------------------------------------
* VBPT: tail-unit diode under its cascode, one tail unit
xbt    bts  vbpt vdd  vdd tail_unit
xbtc   vbpt vbpc bts  vdd tail_cascode
ibt    vbpt 0    {iu}

* VBPC: cascode diode with its source 0.23 V under VDD (the tail's V_SD)
vbcs   vdd  bcs  0.23
xbc    vbpc vbpc bcs  vdd tail_cascode
ibc    vbpc 0    {iu}

vcm    vcm  0    {vdd-0.52}

* VBG: gm_int's input unit (1.5 tail units) with its source 0.2 V above its bulk on VCM
vbgs   bgs  vcm  0.2
xbg    bgs  vbg  vbg  vcm input_unit
ibg    vbg  0    {1.5*iu}

* VBNC: load-stack diode at a quarter tail unit
ibn    vdd  vbnc {iu/4}
xbnc   vbnc vbnc bn1  0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xbna   bn1  bn1  bn2  0 sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xbnb   bn2  bn1  0    0 sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ---- stand-in node: gm_int's half tail and three load stacks a side, cint's 6 pF a side ----
ipp    vdd  np   {3*iu}
ipn    vdd  nn   {3*iu}
xlp1   np   vg   vbnc 0 load_stack
xlp2   np   vg   vbnc 0 load_stack
xlp3   np   vg   vbnc 0 load_stack
xln1   nn   vg   vbnc 0 load_stack
xln2   nn   vg   vbnc 0 load_stack
xln3   nn   vg   vbnc 0 load_stack
xcgp0  np   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgp1  np   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgp2  np   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgp3  np   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgn0  nn   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgn1  nn   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgn2  nn   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1
xcgn3  nn   0    sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1 m=1

* ---- device under test ------------------------------------------------------
xdut   vdd  0    np   nn   vcm  vbpt vbpc vbg vfb cmfb

* ---- loop break ------------------------------------------------------------
lbrk   vfb  vg   1e9
cinj   vg   vac  1
vac    vac  0    dc 0 ac 1

* Return side: the six load stacks' gates again, drains at VCM.
xrl1   vcm  vfb  vbnc 0 load_stack
xrl2   vcm  vfb  vbnc 0 load_stack
xrl3   vcm  vfb  vbnc 0 load_stack
xrl4   vcm  vfb  vbnc 0 load_stack
xrl5   vcm  vfb  vbnc 0 load_stack
xrl6   vcm  vfb  vbnc 0 load_stack

.control
set num_threads=1
save vdd vcm np nn vfb vg vbg xdut.cs xdut.da

* ---- operating point ----
op
let cm_offset_mv = ((v(np) + v(nn))/2 - v(vcm))*1e3
echo "op: vcm $&v(vcm) np $&v(np) nn $&v(nn) vcmfb $&v(vfb) vbg $&v(vbg) cs $&v(xdut.cs) da $&v(xdut.da)"
echo "cm_offset_mv = $&cm_offset_mv"

* ---- loop gain ----
ac dec 50 0.1 10meg
let tl  = -v(vfb)/v(vg)
let tdb = vdb(tl)
let ph  = 180/pi*cph(tl)
if ph[0] > 90
  let ph = ph - 360
end
let gdc = tdb[0]
echo "dcgain_db = $&gdc"
if gdc > 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find ph at=ugf
  let pm = 180 + phu
  echo "ugf_hz = $&ugf"
  echo "pm_deg = $&pm"
else
  echo "note: the loop gain stays below 1, so there is no margin to show"
  echo "pm_deg = 0"
end
.endc
.end
