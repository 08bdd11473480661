* ============================================================================
* cmfb_alone.sp: cmfb common-mode loop on a stand-in integrator node
* ============================================================================
* The loop is broken on VCMFB. The return side (vfb, the cmfb's output) carries replica load
* gates; the injection side (vg) drives the node's load gates through 1 F, and 1 GH closes the
* loop at DC. T = -v(vfb)/v(vg); phase margin = 180 deg + phase(T) at |T| = 1.

.param b0=0 b1=0 b2=1

vdd    vdd  0    {vdd}

* ---- bias cell at code 4, TEST low -----------------------------------------
iref   vdd  iref {10n*ptat}
vtr0   tr0s 0    {vdd*b0}
vtr1   tr1s 0    {vdd*b1}
vtr2   tr2s 0    {vdd*b2}
vtst   tsts 0    0
rtr0   tr0s tr0  1k
rtr1   tr1s tr1  1k
rtr2   tr2s tr2  1k
rtst   tsts tst  1k
xb     vdd  0    iref tr0 tr1 tr2 tst vcm vbpt vbpc vbnc vbg iamp bias

* IAMP is off while TEST is low; the source only holds its pin.
vamp   iamp 0    1.0

* Bench buffer of VCM: the load drains below return their current here, never into the pin.
ebuf   vcmb 0    vcm 0 1

* ---- stand-in node: half of gm_int, three tail and load stacks a side, cint's 6 pF a side ----
.subckt tail_stack out vbpt vbpc vdd
xt     s    vbpt vdd  vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc     out  vbpc s    vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
.include $ROOT/benches/load_stack.spice

xtp1   np   vbpt vbpc vdd tail_stack
xtp2   np   vbpt vbpc vdd tail_stack
xtp3   np   vbpt vbpc vdd tail_stack
xtn1   nn   vbpt vbpc vdd tail_stack
xtn2   nn   vbpt vbpc vdd tail_stack
xtn3   nn   vbpt vbpc vdd tail_stack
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

* Return side: the six load stacks' gates again, drains at the buffered VCM.
xrl1   vcmb vfb  vbnc 0 load_stack
xrl2   vcmb vfb  vbnc 0 load_stack
xrl3   vcmb vfb  vbnc 0 load_stack
xrl4   vcmb vfb  vbnc 0 load_stack
xrl5   vcmb vfb  vbnc 0 load_stack
xrl6   vcmb vfb  vbnc 0 load_stack

.control
set num_threads=1
save vdd vcm np nn vfb vg vbg vbpt vbpc xdut.cs1 xdut.cs2 xdut.da

* ---- operating point ----
op
let cm_offset_mv = ((v(np) + v(nn))/2 - v(vcm))*1e3
echo "op: vcm $&v(vcm) vbpt $&v(vbpt) vbpc $&v(vbpc) vbg $&v(vbg) np $&v(np) nn $&v(nn) vcmfb $&v(vfb)"
echo "op: cs1 $&v(xdut.cs1) cs2 $&v(xdut.cs2) da $&v(xdut.da)"
echo "cm_offset_mv = $&cm_offset_mv"
let cm_offset_abs_mv = abs(cm_offset_mv)
echo "cm_offset_abs_mv = $&cm_offset_abs_mv"
echo "op_cm_mv $&cm_offset_mv" > params.txt

* ---- loop gain, written for python3 -m measure loop ----
set wr_singlescale
set wr_vecnames
ac dec 50 0.1 10meg
let tl  = -v(vfb)/v(vg)
let tr = real(tl)
let ti = imag(tl)
wrdata loop.dat tr ti
.endc
.end
