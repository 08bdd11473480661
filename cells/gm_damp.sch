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
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=FBP}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=FBN}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VTQ}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VBPC}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VBG}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VBNC}
T {------------------------------------------------------------} -400 -760 0 0 0.2 0.2 {}
T {gm_damp.sch: damping transconductor with its own load bias} -400 -738 0 0 0.2 0.2 {}
T {------------------------------------------------------------} -400 -716 0 0 0.2 0.2 {}
T {Pairs (INP, FBP) on CS1 and (INN, FBN) on CS2; tails on VTQ, which amp_loop drives in test mode.} -400 -694 0 0 0.2 0.2 {}
T {The loads mirror a replica of one tail unit (VLQ), so the BP node CMFB trims only G1 loads.} -400 -672 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=MT11 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l1 lab=VTQ}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -570 0 0 {name=l4 lab=T11}
T {tail unit: L=8.6 gives 0.93 of the L=8 unit and centres Q} -60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MTC11 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l5 lab=VBPC}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l7 lab=T11}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l8 lab=CS1}
T {tail cascode} -60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -600 0 0 {name=MT12 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -600 0 0 {name=l9 lab=VTQ}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 140 -630 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 140 -570 0 0 {name=l12 lab=T12}
C {sky130_fd_pr/pfet_01v8.sym} 120 -500 0 0 {name=MTC12 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l13 lab=VBPC}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 140 -530 0 0 {name=l15 lab=T12}
C {devices/lab_pin.sym} 140 -470 0 0 {name=l16 lab=CS1}
C {sky130_fd_pr/pfet_01v8.sym} 340 -600 0 0 {name=MT13 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l17 lab=VTQ}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 360 -630 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 360 -570 0 0 {name=l20 lab=T13}
C {sky130_fd_pr/pfet_01v8.sym} 340 -500 0 0 {name=MTC13 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 360 -500 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 360 -530 0 0 {name=l23 lab=T13}
C {devices/lab_pin.sym} 360 -470 0 0 {name=l24 lab=CS1}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MT21 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l25 lab=VTQ}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l28 lab=T21}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MTC21 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l29 lab=VBPC}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l31 lab=T21}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l32 lab=CS2}
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=MT22 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l33 lab=VTQ}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l36 lab=T22}
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 0 {name=MTC22 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l37 lab=VBPC}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 840 -530 0 0 {name=l39 lab=T22}
C {devices/lab_pin.sym} 840 -470 0 0 {name=l40 lab=CS2}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=MT23 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l41 lab=VTQ}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1060 -630 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1060 -570 0 0 {name=l44 lab=T23}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -500 0 0 {name=MTC23 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l45 lab=VBPC}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1060 -530 0 0 {name=l47 lab=T23}
C {devices/lab_pin.sym} 1060 -470 0 0 {name=l48 lab=CS2}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MI1P L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l49 lab=VBG}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l52 lab=CS1}
T {input unit W=40 L=4, as gm_int; CS on the two inner diffusions} -60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MI1F L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l55 lab=VBG}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l56 lab=FBP}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l58 lab=CS1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MI2N L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l61 lab=VBG}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l62 lab=INN}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l63 lab=OUTP}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l64 lab=CS2}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MI2F L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l67 lab=VBG}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l68 lab=FBN}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l70 lab=CS2}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MLCP1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l73 lab=VBNC}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l76 lab=LP1}
T {load cascode: output resistance} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MLP1 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l77 lab=VLQ}
C {devices/lab_pin.sym} -80 0 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l79 lab=LP1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l80 lab=MLP1M}
T {load unit on VLQ, two W=2 L=20 in series as gm_int} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=MLCP2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l81 lab=VBNC}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l84 lab=LP2}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MLP2 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=l85 lab=VLQ}
C {devices/lab_pin.sym} 140 0 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l87 lab=LP2}
C {devices/lab_pin.sym} 140 30 0 0 {name=l88 lab=MLP2M}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=MLCP3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l89 lab=VBNC}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l92 lab=LP3}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MLP3 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l93 lab=VLQ}
C {devices/lab_pin.sym} 360 0 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l95 lab=LP3}
C {devices/lab_pin.sym} 360 30 0 0 {name=l96 lab=MLP3M}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MLCN1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l97 lab=VBNC}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l100 lab=LN1}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MLN1 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l101 lab=VLQ}
C {devices/lab_pin.sym} 620 0 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l103 lab=LN1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l104 lab=MLN1M}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MLCN2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l105 lab=VBNC}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l108 lab=LN2}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MLN2 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 0 0 0 {name=l109 lab=VLQ}
C {devices/lab_pin.sym} 840 0 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l111 lab=LN2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l112 lab=MLN2M}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MLCN3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l113 lab=VBNC}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l116 lab=LN3}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MLN3 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l117 lab=VLQ}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l119 lab=LN3}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l120 lab=MLN3M}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MTR L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMTRg lab=VTQ}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=lMTRb lab=VDD}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=lMTRd lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=lMTRs lab=TR}
T {replica tail unit} 1340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MTRC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=lMTRCg lab=VBPC}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=lMTRCb lab=VDD}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=lMTRCd lab=TR}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=lMTRCs lab=VLQ}
T {replica tail cascode} 1340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MLCR L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lMLCRg lab=VBNC}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=lMLCRb lab=VSS}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=lMLCRd lab=VLQ}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=lMLCRs lab=LR}
T {replica load cascode} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MLR L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lMLRg lab=VLQ}
C {devices/lab_pin.sym} 1320 0 0 0 {name=lMLRb lab=VSS}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=lMLRd lab=LR}
C {devices/lab_pin.sym} 1320 30 0 0 {name=lMLRs lab=MLRM}
T {replica load unit: its drain sets VLQ} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100.0 300 0 0 {name=MLP1B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120.0 300 0 0 {name=l132 lab=VLQ}
C {devices/lab_pin.sym} -80.0 300 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} -80.0 270 0 0 {name=l134 lab=MLP1M}
C {devices/lab_pin.sym} -80.0 330 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120.0 300 0 0 {name=MLP2B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100.0 300 0 0 {name=l137 lab=VLQ}
C {devices/lab_pin.sym} 140.0 300 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 140.0 270 0 0 {name=l139 lab=MLP2M}
C {devices/lab_pin.sym} 140.0 330 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340.0 300 0 0 {name=MLP3B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320.0 300 0 0 {name=l142 lab=VLQ}
C {devices/lab_pin.sym} 360.0 300 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 360.0 270 0 0 {name=l144 lab=MLP3M}
C {devices/lab_pin.sym} 360.0 330 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600.0 300 0 0 {name=MLN1B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580.0 300 0 0 {name=l147 lab=VLQ}
C {devices/lab_pin.sym} 620.0 300 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 620.0 270 0 0 {name=l149 lab=MLN1M}
C {devices/lab_pin.sym} 620.0 330 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820.0 300 0 0 {name=MLN2B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800.0 300 0 0 {name=l152 lab=VLQ}
C {devices/lab_pin.sym} 840.0 300 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 840.0 270 0 0 {name=l154 lab=MLN2M}
C {devices/lab_pin.sym} 840.0 330 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040.0 300 0 0 {name=MLN3B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 300 0 0 {name=l157 lab=VLQ}
C {devices/lab_pin.sym} 1060.0 300 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1060.0 270 0 0 {name=l159 lab=MLN3M}
C {devices/lab_pin.sym} 1060.0 330 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300.0 300 0 0 {name=MLRB L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280.0 300 0 0 {name=l162 lab=VLQ}
C {devices/lab_pin.sym} 1320.0 300 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1320.0 270 0 0 {name=l164 lab=MLRM}
C {devices/lab_pin.sym} 1320.0 330 0 0 {name=l165 lab=VSS}
T {Cross-coupled pair on BP: its negative conductance cancels most of the drains' g_ds.} -400 500 0 0 0.2 0.2 {}
T {Its tail is ten tail units in series on VTQ, so it follows GQ over corners, code and test mode.} -400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 600 0 0 {name=MX1 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 600 0 0 {name=lMX1g lab=VTQ}
C {devices/lab_pin.sym} -80 600 0 0 {name=lMX1b lab=VDD}
C {devices/lab_pin.sym} -80 570 0 0 {name=lMX1s lab=VDD}
C {devices/lab_pin.sym} -80 630 0 0 {name=lMX1d lab=X1}
T {tail unit in series: 1/10 of a unit} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 600 0 0 {name=MX2 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 600 0 0 {name=lMX2g lab=VTQ}
C {devices/lab_pin.sym} 80 600 0 0 {name=lMX2b lab=VDD}
C {devices/lab_pin.sym} 80 570 0 0 {name=lMX2s lab=X1}
C {devices/lab_pin.sym} 80 630 0 0 {name=lMX2d lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 220 600 0 0 {name=MX3 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 600 0 0 {name=lMX3g lab=VTQ}
C {devices/lab_pin.sym} 240 600 0 0 {name=lMX3b lab=VDD}
C {devices/lab_pin.sym} 240 570 0 0 {name=lMX3s lab=X2}
C {devices/lab_pin.sym} 240 630 0 0 {name=lMX3d lab=X3}
C {sky130_fd_pr/pfet_01v8.sym} 380 600 0 0 {name=MX4 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 600 0 0 {name=lMX4g lab=VTQ}
C {devices/lab_pin.sym} 400 600 0 0 {name=lMX4b lab=VDD}
C {devices/lab_pin.sym} 400 570 0 0 {name=lMX4s lab=X3}
C {devices/lab_pin.sym} 400 630 0 0 {name=lMX4d lab=X4}
C {sky130_fd_pr/pfet_01v8.sym} 540 600 0 0 {name=MX5 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 600 0 0 {name=lMX5g lab=VTQ}
C {devices/lab_pin.sym} 560 600 0 0 {name=lMX5b lab=VDD}
C {devices/lab_pin.sym} 560 570 0 0 {name=lMX5s lab=X4}
C {devices/lab_pin.sym} 560 630 0 0 {name=lMX5d lab=X5}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MX6 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=lMX6g lab=VTQ}
C {devices/lab_pin.sym} 720 600 0 0 {name=lMX6b lab=VDD}
C {devices/lab_pin.sym} 720 570 0 0 {name=lMX6s lab=X5}
C {devices/lab_pin.sym} 720 630 0 0 {name=lMX6d lab=X6}
C {sky130_fd_pr/pfet_01v8.sym} 860 600 0 0 {name=MX7 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 600 0 0 {name=lMX7g lab=VTQ}
C {devices/lab_pin.sym} 880 600 0 0 {name=lMX7b lab=VDD}
C {devices/lab_pin.sym} 880 570 0 0 {name=lMX7s lab=X6}
C {devices/lab_pin.sym} 880 630 0 0 {name=lMX7d lab=X7}
C {sky130_fd_pr/pfet_01v8.sym} 1020 600 0 0 {name=MX8 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 600 0 0 {name=lMX8g lab=VTQ}
C {devices/lab_pin.sym} 1040 600 0 0 {name=lMX8b lab=VDD}
C {devices/lab_pin.sym} 1040 570 0 0 {name=lMX8s lab=X7}
C {devices/lab_pin.sym} 1040 630 0 0 {name=lMX8d lab=X8}
C {sky130_fd_pr/pfet_01v8.sym} 1180 600 0 0 {name=MX9 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 600 0 0 {name=lMX9g lab=VTQ}
C {devices/lab_pin.sym} 1200 600 0 0 {name=lMX9b lab=VDD}
C {devices/lab_pin.sym} 1200 570 0 0 {name=lMX9s lab=X8}
C {devices/lab_pin.sym} 1200 630 0 0 {name=lMX9d lab=X9}
C {sky130_fd_pr/pfet_01v8.sym} 1340 600 0 0 {name=MX10 L=8.6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 600 0 0 {name=lMX10g lab=VTQ}
C {devices/lab_pin.sym} 1360 600 0 0 {name=lMX10b lab=VDD}
C {devices/lab_pin.sym} 1360 570 0 0 {name=lMX10s lab=X9}
C {devices/lab_pin.sym} 1360 630 0 0 {name=lMX10d lab=X10}
C {sky130_fd_pr/pfet_01v8.sym} -100 760 0 0 {name=MXC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 760 0 0 {name=lMXCg lab=VBPC}
C {devices/lab_pin.sym} -80 760 0 0 {name=lMXCb lab=VDD}
C {devices/lab_pin.sym} -80 730 0 0 {name=lMXCs lab=X10}
C {devices/lab_pin.sym} -80 790 0 0 {name=lMXCd lab=CSX}
T {tail cascode} -60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MXP L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 760 0 0 {name=lMXPg lab=VBG}
C {devices/lab_pin.sym} 220 760 0 0 {name=lMXPb lab=FBP}
C {devices/lab_pin.sym} 220 730 0 0 {name=lMXPs lab=FBN}
C {devices/lab_pin.sym} 220 790 0 0 {name=lMXPd lab=CSX}
T {W=2 L=4: the input unit's density at 1/20 of its current, so its source sits as high} 240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 760 0 0 {name=MXN L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 760 0 0 {name=lMXNg lab=VBG}
C {devices/lab_pin.sym} 520 760 0 0 {name=lMXNb lab=FBN}
C {devices/lab_pin.sym} 520 730 0 0 {name=lMXNs lab=FBP}
C {devices/lab_pin.sym} 520 790 0 0 {name=lMXNd lab=CSX}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -300 0 0 {name=MIDL L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 -300 0 0 {name=l166 lab=VBG}
C {devices/lab_pin.sym} -1280 -300 0 0 {name=l167 lab=VBG}
C {devices/lab_pin.sym} -1280 -330 0 0 {name=l168 lab=VBG}
C {devices/lab_pin.sym} -1280 -270 0 0 {name=l169 lab=VBG}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=MIDR L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l170 lab=VBG}
C {devices/lab_pin.sym} -980 -300 0 0 {name=l171 lab=VBG}
C {devices/lab_pin.sym} -980 -330 0 0 {name=l172 lab=VBG}
C {devices/lab_pin.sym} -980 -270 0 0 {name=l173 lab=VBG}
T {row-end dummies, every terminal on VBG} -1300 -360 0 0 0.2 0.2 {}
