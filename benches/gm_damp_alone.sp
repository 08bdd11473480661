* ------------------------------------------------------------------------------------------
* gm_damp_alone.sp: gm_damp alone, GQ at the common mode
* ------------------------------------------------------------------------------------------

* Bias lines come from kit-device replicas of the bias cell's stacks, fed by ideal PTAT
* currents at trim code 4, so the cell is simulated without the bias cell's layout.

Vpt   pt   0  {ptat}
VDDB  vddb 0  {vdd}
VDDD  vddd 0  {vdd}

* ---- Currents at code 4 (IREF = 10 nA x ptat, DAC unit IREF/24) ----
.param iu   = {10n*ptat*16/24}
.param idac = {10n*ptat/24}
.param isrc = {1.6n*ptat}

* ---- VTQ: master tail unit with its cascode ----
XMPMT pms   vtq   vddb vddb sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMC vtq   vbpc  pms  vddb sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Itq   vtq   0     {iu}

* ---- VBPC: hvt diode, follower, L=20 diode ----
XMPHA n1    n1    vddb vddb sky130_fd_pr__pfet_01v8_hvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iha   n1    0     {2*idac}
XMPRC 0     n1    nm   nm   sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Inm   vddb  nm    {isrc}
XMPHB vbpc  vbpc  nm   nm   sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ihb   vbpc  0     {2*idac}

* ---- VBNC: load replica under a cascode replica ----
Inc   vddb  vbnc  {isrc}
XMNNC vbnc  vbnc  nbn  0    sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNNL nbn   nbn   0    0    sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VCM: hvt pfet diode over an nfet diode on its own p-well ----
XMPHV na    na    vddb vddb sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icm   vddb  vcm   {isrc}
XMNV  vcm   vcm   na   na   sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ina   na    0     {8*idac}
Evcm  vcmb  0     vcm 0 1

* ---- VBG: VCM - VSG(A) + VSG(B) - VSG(C) ----
XMPGA xg    xg    vcmb vcmb sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Iga   xg    0     {idac}
XMPGB 0     xg    ny   ny   sky130_fd_pr__pfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Iny   vddb  ny    {isrc}
XMPGC vbg   vbg   ny   ny   sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Igc   vbg   0     {idac}

* ---- Inputs: differential vd on INP/INN, FB inputs held at VCM ----
Vdm   vd    0     dc 0
Bip   inp   0     v = v(vcmb) + v(vd)/2
Bin   inn   0     v = v(vcmb) - v(vd)/2
Efp   fbp   0     vcmb 0 1
Efn   fbn   0     vcmb 0 1

* ---- Device under test, outputs held at VCM ----
XDUT  vddd 0 inp inn fbp fbn doutp doutn vtq vbpc vbg vbnc gm_damp
VSP   doutp outp  0
VSN   doutn outn  0
Eop   outp  0     vcmb 0 1
Eon   outn  0     vcmb 0 1

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"
echo "op: vdd $&v(vddd) vcm $&v(vcm) vtq $&v(vtq) vbpc $&v(vbpc) vbnc $&v(vbnc) vbg $&v(vbg)"

* slope of the differential output current through vd = 0
dc Vdm -0.001 0.001 0.001
let idf = i(VSP) - i(VSN)
let gq = (idf[2] - idf[0]) / 0.002

let gq_ns = gq*1e9
let idd_na = $idd_s*1e9
echo "gq_ns = $&gq_ns"
echo "idd_na = $&idd_na"
.endc
.end
