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
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VBPT}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VBPC}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VBG}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VBNC}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VCMFB}
T {------------------------------------------------------------} -400 -760 0 0 0.2 0.2 {}
T {gm_int.sch: bulk-driven integrator transconductor} -400 -738 0 0 0.2 0.2 {}
T {------------------------------------------------------------} -400 -716 0 0 0.2 0.2 {}
T {OUTP takes the drains of the units whose bulks are INN: more current into OUTP when INP rises.} -400 -694 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MT1 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l1 lab=VBPT}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l4 lab=T1}
T {tail unit, L=8 for matching and r_out} -60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MTC1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l5 lab=VBPC}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l7 lab=T1}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l8 lab=CS}
T {tail cascode} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -500 0 0 {name=MT2 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l9 lab=VBPT}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 140 -530 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 140 -470 0 0 {name=l12 lab=T2}
C {sky130_fd_pr/pfet_01v8.sym} 120 -400 0 0 {name=MTC2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l13 lab=VBPC}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 140 -430 0 0 {name=l15 lab=T2}
C {devices/lab_pin.sym} 140 -370 0 0 {name=l16 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 340 -500 0 0 {name=MT3 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l17 lab=VBPT}
C {devices/lab_pin.sym} 360 -500 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 360 -530 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 360 -470 0 0 {name=l20 lab=T3}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MTC3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l23 lab=T3}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l24 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -500 0 0 {name=MT4 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l25 lab=VBPT}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 580 -530 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 580 -470 0 0 {name=l28 lab=T4}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=MTC4 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l29 lab=VBPC}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l31 lab=T4}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l32 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 780 -500 0 0 {name=MT5 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l33 lab=VBPT}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l36 lab=T5}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MTC5 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l37 lab=VBPC}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l39 lab=T5}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l40 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MT6 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l41 lab=VBPT}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l44 lab=T6}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MTC6 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l45 lab=VBPC}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l47 lab=T6}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l48 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MIA1 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l49 lab=VBG}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l50 lab=INN}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l52 lab=CS}
T {input unit W=40 L=4: g_ds for node loss, area for flicker; CS on the two inner diffusions} -60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MIB1 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l55 lab=VBG}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l56 lab=INP}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l57 lab=OUTN}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l58 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MIB2 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l61 lab=VBG}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l62 lab=INP}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l64 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MIA2 L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l67 lab=VBG}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l68 lab=INN}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l70 lab=CS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MLCP1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l73 lab=VBNC}
C {devices/lab_pin.sym} -80 0 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} -80 30 0 0 {name=l76 lab=LP1}
T {load cascode: output resistance} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MLP1 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 100 0 0 {name=l77 lab=VCMFB}
C {devices/lab_pin.sym} -80 100 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -80 70 0 0 {name=l79 lab=LP1}
C {devices/lab_pin.sym} -80 130 0 0 {name=l80 lab=MLP1M}
T {load unit, two W=2 L=20 in series: flicker against the VCMFB gate load} -60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MLCP2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=l81 lab=VBNC}
C {devices/lab_pin.sym} 140 0 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 140 30 0 0 {name=l84 lab=LP2}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=MLP2 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 100 0 0 {name=l85 lab=VCMFB}
C {devices/lab_pin.sym} 140 100 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 140 70 0 0 {name=l87 lab=LP2}
C {devices/lab_pin.sym} 140 130 0 0 {name=l88 lab=MLP2M}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MLCP3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l89 lab=VBNC}
C {devices/lab_pin.sym} 360 0 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 360 30 0 0 {name=l92 lab=LP3}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=MLP3 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 0 {name=l93 lab=VCMFB}
C {devices/lab_pin.sym} 360 100 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 360 70 0 0 {name=l95 lab=LP3}
C {devices/lab_pin.sym} 360 130 0 0 {name=l96 lab=MLP3M}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MLCN1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l97 lab=VBNC}
C {devices/lab_pin.sym} 620 0 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l100 lab=LN1}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MLN1 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l101 lab=VCMFB}
C {devices/lab_pin.sym} 620 100 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 620 70 0 0 {name=l103 lab=LN1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l104 lab=MLN1M}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MLCN2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 0 0 0 {name=l105 lab=VBNC}
C {devices/lab_pin.sym} 840 0 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 840 30 0 0 {name=l108 lab=LN2}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MLN2 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 100 0 0 {name=l109 lab=VCMFB}
C {devices/lab_pin.sym} 840 100 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 840 70 0 0 {name=l111 lab=LN2}
C {devices/lab_pin.sym} 840 130 0 0 {name=l112 lab=MLN2M}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MLCN3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l113 lab=VBNC}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l116 lab=LN3}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MLN3 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l117 lab=VCMFB}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l119 lab=LN3}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l120 lab=MLN3M}
C {sky130_fd_pr/nfet_01v8.sym} -100.0 400 0 0 {name=MLP1B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120.0 400 0 0 {name=l128 lab=VCMFB}
C {devices/lab_pin.sym} -80.0 400 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} -80.0 370 0 0 {name=l130 lab=MLP1M}
C {devices/lab_pin.sym} -80.0 430 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120.0 400 0 0 {name=MLP2B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100.0 400 0 0 {name=l133 lab=VCMFB}
C {devices/lab_pin.sym} 140.0 400 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 140.0 370 0 0 {name=l135 lab=MLP2M}
C {devices/lab_pin.sym} 140.0 430 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340.0 400 0 0 {name=MLP3B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320.0 400 0 0 {name=l138 lab=VCMFB}
C {devices/lab_pin.sym} 360.0 400 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 360.0 370 0 0 {name=l140 lab=MLP3M}
C {devices/lab_pin.sym} 360.0 430 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600.0 400 0 0 {name=MLN1B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580.0 400 0 0 {name=l143 lab=VCMFB}
C {devices/lab_pin.sym} 620.0 400 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 620.0 370 0 0 {name=l145 lab=MLN1M}
C {devices/lab_pin.sym} 620.0 430 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820.0 400 0 0 {name=MLN2B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800.0 400 0 0 {name=l148 lab=VCMFB}
C {devices/lab_pin.sym} 840.0 400 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 840.0 370 0 0 {name=l150 lab=MLN2M}
C {devices/lab_pin.sym} 840.0 430 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040.0 400 0 0 {name=MLN3B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020.0 400 0 0 {name=l153 lab=VCMFB}
C {devices/lab_pin.sym} 1060.0 400 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1060.0 370 0 0 {name=l155 lab=MLN3M}
C {devices/lab_pin.sym} 1060.0 430 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -200 0 0 {name=MIDL L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l157 lab=VBG}
C {devices/lab_pin.sym} -1380 -200 0 0 {name=l158 lab=VBG}
C {devices/lab_pin.sym} -1380 -230 0 0 {name=l159 lab=VBG}
C {devices/lab_pin.sym} -1380 -170 0 0 {name=l160 lab=VBG}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -200 0 0 {name=MIDR L=4 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l161 lab=VBG}
C {devices/lab_pin.sym} -1080 -200 0 0 {name=l162 lab=VBG}
C {devices/lab_pin.sym} -1080 -230 0 0 {name=l163 lab=VBG}
C {devices/lab_pin.sym} -1080 -170 0 0 {name=l164 lab=VBG}
C {sky130_fd_pr/nfet_01v8.sym} -1400 100 0 0 {name=MLD L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} -1380 100 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} -1380 70 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} -1380 130 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 100 0 0 {name=MLDB L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1120 100 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} -1080 100 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} -1080 70 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} -1080 130 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1400 0 0 0 {name=MLDC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1420 0 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} -1380 0 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} -1380 -30 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} -1380 30 0 0 {name=l176 lab=VSS}
T {dummies: the input row's end units on VBG, the load column's middle stack on VSS} -1400 -300 0 0 0.2 0.2 {}
