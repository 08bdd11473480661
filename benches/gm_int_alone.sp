* ------------------------------------------------------------------------------------------
* gm_int_alone.sp: one extracted gm_int, transconductance at VCM
* ------------------------------------------------------------------------------------------
* The bias lines come from kit-device replicas of the bias cell's branches, fed by ideal sinks
* and sources scaled from the tail unit's 6.7 nA x ptat. VCM is a source at VDD - 0.55 V. The
* outputs are held at VCM and a servo sets VCMFB so that their mean current is zero.

.param iu={6.7n*ptat}

VDD vdd 0 {vdd}
Vcm vcm 0 {vdd - 0.55}

* ---- VBPT: master tail unit and cascode, diode-connected through the cascode ----
XMPT pms vbpt vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC vbpt vbpc pms vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipt vbpt 0 {iu}

* ---- VBPC: hvt diode, wide follower, long diode (VDD less an hvt-regular Vth step) ----
XMPHA n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iha n1 0 {iu/8}
XMPRC 0 n1 nm nm sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Inm vdd nm {iu/4}
XMPHB vbpc vbpc nm nm sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ihb vbpc 0 {iu/8}

* ---- VBNC: load-cascode and load-unit diodes in series ----
Inc vdd vbnc {iu/4}
XMNNC vbnc vbnc nbn 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNNL nbn nbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VBG: VCM - VSG(A) + VSG(B) - VSG(C), each pfet on its own source ----
XMPGA xg xg vcm vcm sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Iga xg 0 {iu/16}
XMPGB 0 xg ny ny sky130_fd_pr__pfet_01v8 L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Iny vdd ny {iu/4}
XMPGC vbg vbg ny ny sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Igc vbg 0 {iu/16}

* ---- input drive: differential vd on the bulks about VCM ----
Vdm vd 0 0
Bip inp 0 v = v(vcm) + v(vd)/2
Bin inn 0 v = v(vcm) - v(vd)/2

* ---- device under test, outputs held at VCM through current probes ----
XDUT vdd 0 inp inn doutp doutn vbpt vbpc vbg vbnc vcmfb gm_int
VSP doutp vcm 0
VSN doutn vcm 0

* ---- VCMFB servo: mean output current to zero ----
Bcm vcmft 0 v = 0.5 + 1e9*(i(VSP)+i(VSN))
Rcm vcmft vcmfb 1G
Ccm vcmfb 0 1

.control
set num_threads=1
op
let vsd_stack = v(vdd) - v(xdut.cs)
let vsd_in = v(xdut.cs) - v(vcm)
echo "op: vbpt $&v(vbpt) vbpc $&v(vbpc) vbnc $&v(vbnc) vbg $&v(vbg) vcmfb $&v(vcmfb) cs $&v(xdut.cs)"
set vsd_stack_s = "$&vsd_stack"
set vsd_in_s = "$&vsd_in"

* ---- slope of the differential output current through vd = 0 ----
dc Vdm -0.002 0.002 0.001
let idf = i(VSP) - i(VSN)
let g_ns = 1e9*(idf[3] - idf[1])/(v(vd)[3] - v(vd)[1])
let vsd_stack_v = $vsd_stack_s
let vsd_in_v = $vsd_in_s
echo "g_ns = $&g_ns"
echo "vsd_stack_v = $&vsd_stack_v"
echo "vsd_in_v = $&vsd_in_v"
.endc
.end
