v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VBPT}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VBPC}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VBG}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VCMFB}
T {------------------------------------------------------------} -400 -760 0 0 0.2 0.2 {}
T {cmfb.sch: common-mode feedback of one integrator node} -400 -738 0 0 0.2 0.2 {}
T {------------------------------------------------------------} -400 -716 0 0 0.2 0.2 {}
T {Two pairs on their own tails, INP against VCM (A1, B1) and INN against VCM (A2, B2); the VCM sides feed the VCMFB diode.} -400 -694 0 0 0.2 0.2 {}
T {The B sum goes as tanh(x + d) + tanh(x - d): a differential swing d leaves it unchanged at zero CM error x.} -400 -650 0 0 0.2 0.2 {}
T {No sense current leaves VCMFB at 0 and the loads off, so the node is pulled up at power-up.} -400 -672 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPT1 L=17.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l1 lab=st1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=VBPT}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
T {tail of pair 1: about half the former L=8.6 tail, under 8 nA a cell; L=17.3 centres the CM error over corners} -155 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MPTC1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=cs1}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=VBPC}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=st1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VDD}
T {tail cascode, pair 1} 265 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=MPT2 L=17.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l105 lab=st2}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l106 lab=VBPT}
C {devices/lab_pin.sym} -180 -190 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l108 lab=VDD}
T {tail of pair 2} -155 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -160 0 0 {name=MPTC2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l109 lab=cs2}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l110 lab=VBPC}
C {devices/lab_pin.sym} 240 -190 0 0 {name=l111 lab=st2}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l112 lab=VDD}
T {tail cascode, pair 2} 265 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPA1 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=cs1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VBG}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=da}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=INP}
T {pair 1, node side: W=40 L=4 for flicker and g_ds} 685 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=MPA2 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 lab=cs2}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=VBG}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l15 lab=da}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 lab=INN}
T {pair 2, node side} 1105 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPB1 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=cs1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=VBG}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=VCMFB}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l20 lab=VCM}
T {pair 1, VCM side} 1525 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPB2 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l21 lab=cs2}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=VBG}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l23 lab=VCMFB}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l24 lab=VCM}
T {pair 2, VCM side} 1945 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MNDC L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 0 {name=l25 lab=VCMFB}
C {devices/lab_pin.sym} -220 160 0 0 {name=l26 lab=VCMFB}
C {devices/lab_pin.sym} -180 190 0 0 {name=l27 lab=dm1}
C {devices/lab_pin.sym} -180 160 0 0 {name=l28 lab=VSS}
T {diode cascode: W=1.5 with the diode units sets the 1:2 half-load ratio} -155 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MND1 L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l29 lab=dm1}
C {devices/lab_pin.sym} 200 160 0 0 {name=l30 lab=VCMFB}
C {devices/lab_pin.sym} 240 190 0 0 {name=l31 lab=dm1a}
C {devices/lab_pin.sym} 240 160 0 0 {name=l32 lab=VSS}
T {VCMFB diode: half a load stack, W=1.86 trims the 1:2 ratio} 265 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MND2 L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 0 {name=l33 lab=dm2}
C {devices/lab_pin.sym} 620 160 0 0 {name=l34 lab=VCMFB}
C {devices/lab_pin.sym} 660 190 0 0 {name=l35 lab=dm2a}
C {devices/lab_pin.sym} 660 160 0 0 {name=l36 lab=VSS}
T {VCMFB diode, lower} 685 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MNXC L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l37 lab=da}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l38 lab=da}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l39 lab=xm1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l40 lab=VSS}
T {dummy stack: the node sides see the VCM sides' V_SD} 1105 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=MNX1 L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l41 lab=xm1}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l42 lab=da}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l43 lab=xm1a}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l44 lab=VSS}
T {dummy unit} 1525 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNX2 L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l45 lab=xm2}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l46 lab=da}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l47 lab=xm2a}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l48 lab=VSS}
T {dummy unit} 1945 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 320 0 0 {name=MPK1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 350 0 0 {name=l49 lab=k1}
C {devices/lab_pin.sym} -220 320 0 0 {name=l50 lab=VBPT}
C {devices/lab_pin.sym} -180 290 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -180 320 0 0 {name=l52 lab=VDD}
T {clamp source: three long units on VBPT} -155 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 320 0 0 {name=MPK2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 350 0 0 {name=l53 lab=k2}
C {devices/lab_pin.sym} 200 320 0 0 {name=l54 lab=VBPT}
C {devices/lab_pin.sym} 240 290 0 0 {name=l55 lab=k1}
C {devices/lab_pin.sym} 240 320 0 0 {name=l56 lab=VDD}
T {clamp source} 265 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=MPK3 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 350 0 0 {name=l57 lab=scl}
C {devices/lab_pin.sym} 620 320 0 0 {name=l58 lab=VBPT}
C {devices/lab_pin.sym} 660 290 0 0 {name=l59 lab=k2}
C {devices/lab_pin.sym} 660 320 0 0 {name=l60 lab=VDD}
T {clamp source} 685 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 320 0 0 {name=MPCR L=1 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l62 lab=VCM}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l63 lab=scl}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l64 lab=scl}
T {clamp reference: W/L 6400x the clamps, which stay off until the node is well below VCM} 1105 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 320 0 0 {name=MPCP L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l65 lab=INP}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l67 lab=scl}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l68 lab=scl}
T {clamp of INP} 1525 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 320 0 0 {name=MPCN L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l69 lab=INN}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l71 lab=scl}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l72 lab=scl}
T {clamp of INN} 1945 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220.0 640 0 0 {name=MND1B L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200.0 640 0 0 {name=l86 lab=VCMFB}
C {devices/lab_pin.sym} 240.0 640 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 240.0 610 0 0 {name=l88 lab=dm1a}
C {devices/lab_pin.sym} 240.0 670 0 0 {name=l89 lab=dm2}
C {sky130_fd_pr/nfet_01v8.sym} 640.0 640 0 0 {name=MND2B L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620.0 640 0 0 {name=l91 lab=VCMFB}
C {devices/lab_pin.sym} 660.0 640 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 660.0 610 0 0 {name=l93 lab=dm2a}
C {devices/lab_pin.sym} 660.0 670 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480.0 640 0 0 {name=MNX1B L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460.0 640 0 0 {name=l96 lab=da}
C {devices/lab_pin.sym} 1500.0 640 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1500.0 610 0 0 {name=l98 lab=xm1a}
C {devices/lab_pin.sym} 1500.0 670 0 0 {name=l99 lab=xm2}
C {sky130_fd_pr/nfet_01v8.sym} 1900.0 640 0 0 {name=MNX2B L=20 W=1.86 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880.0 640 0 0 {name=l101 lab=da}
C {devices/lab_pin.sym} 1920.0 640 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1920.0 610 0 0 {name=l103 lab=xm2a}
C {devices/lab_pin.sym} 1920.0 670 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 320 0 0 {name=CFP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l_cfp_t lab=VCMFB}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l_cfp_b lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 320 0 0 {name=CFN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l_cfn_t lab=VCMFB}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l_cfn_b lab=INN}
T {feed-forward to VCMFB: a zero near 12 kHz for the CM loop margin; top plate on VCMFB} 2445 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPDL L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l113 lab=VBG}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l114 lab=VBG}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l115 lab=VBG}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l116 lab=VBG}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MPDR L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l117 lab=VBG}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l118 lab=VBG}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l119 lab=VBG}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l120 lab=VBG}
T {sense row-end dummies, every terminal on VBG} 400 -660 0 0 0.15 0.15 {}
