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
T {gm_damp: two bulk-driven pfet pairs (INP, FBP) on CS1 and (INN, FBN) on CS2, each on 3 tail units (20 nA at code 4)} -400 -750 0 0 0.2 0.2 {}
T {i(OUTP) - i(OUTN) = GQ ((INP - FBP) - (INN - FBN)), GQ = kb I_pair / 2U_T; each pair gives the whole GQ} -400 -725 0 0 0.2 0.2 {}
T {OUTP = drains of the FBP and INN units, OUTN = drains of the FBN and INP units} -400 -700 0 0 0.2 0.2 {}
T {Tail gates on VTQ (= VBPT in normal mode; amp_loop drives it in test mode), cascodes on VBPC} -400 -675 0 0 0.2 0.2 {}
T {Q trim: GQ scales with the tail, 3 units a pair, unit W=1 L=9: Q = G / (GQ + node losses). A unit more or less moves GQ by 33%;} -400 -650 0 0 0.2 0.2 {}
T {the unit's L trims it finely (I ~ 1/L: L=9 gives 0.889 of the L=8 unit at every corner; W is a poor knob, W=0.9 gives only 0.974)} -400 -625 0 0 0.2 0.2 {}
T {Each input unit in its own n-well tied to its input net; loads on VLQ with cascodes on VBNC} -400 -600 0 0 0.2 0.2 {}
T {VLQ: the loads mirror a replica of one of this cell's own tail units, so they follow VTQ in test mode and the BP node's CMFB only trims G1's loads} -400 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=MT11 L=9 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l1 lab=VTQ}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -570 0 0 {name=l4 lab=T11}
T {tail unit on VTQ: L=9 gives 0.89 of the 6.7 nA unit, so GQ = G/2 less the node losses (Q = 2 at tt)} -60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MTC11 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l5 lab=VBPC}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l7 lab=T11}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l8 lab=CS1}
T {tail cascode: tail unit at V_SD >= 0.2 V} -60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -600 0 0 {name=MT12 L=9 W=1 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -600 0 0 {name=MT13 L=9 W=1 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MT21 L=9 W=1 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=MT22 L=9 W=1 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=MT23 L=9 W=1 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MI1P L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l49 lab=VBG}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l52 lab=CS1}
T {input unit W/L 10 (2 fingers of 5) at 10 nA, kb about 0.2; bulk = input, own well; middle diffusion = source (CS): junction loss 1/17} -60 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 50 -270 0 0 {name=C_well_est_MI1P m=1 value=19f}
C {devices/lab_pin.sym} 50 -300 0 0 {name=l53 lab=INP}
C {devices/lab_pin.sym} 50 -240 0 0 {name=l54 lab=VSS}
T {n-well to VSS, estimate: (7.6 x 6.3) um^2 at 0.1 fF/um^2 + 27.8 um at 0.5 fF/um} 70 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MI1F L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l55 lab=VBG}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l56 lab=FBP}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l58 lab=CS1}
C {devices/capa.sym} 350 -270 0 0 {name=C_well_est_MI1F m=1 value=19f}
C {devices/lab_pin.sym} 350 -300 0 0 {name=l59 lab=FBP}
C {devices/lab_pin.sym} 350 -240 0 0 {name=l60 lab=VSS}
T {n-well estimate} 370 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MI2N L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l61 lab=VBG}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l62 lab=INN}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l63 lab=OUTP}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l64 lab=CS2}
C {devices/capa.sym} 650 -270 0 0 {name=C_well_est_MI2N m=1 value=19f}
C {devices/lab_pin.sym} 650 -300 0 0 {name=l65 lab=INN}
C {devices/lab_pin.sym} 650 -240 0 0 {name=l66 lab=VSS}
T {n-well estimate} 670 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MI2F L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l67 lab=VBG}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l68 lab=FBN}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l70 lab=CS2}
C {devices/capa.sym} 950 -270 0 0 {name=C_well_est_MI2F m=1 value=19f}
C {devices/lab_pin.sym} 950 -300 0 0 {name=l71 lab=FBN}
C {devices/lab_pin.sym} 950 -240 0 0 {name=l72 lab=VSS}
T {n-well estimate} 970 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MLCP1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l73 lab=VBNC}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l76 lab=LP1}
T {load cascode: r_out, keeps node loss (R1) low} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MLP1 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l77 lab=VLQ}
C {devices/lab_pin.sym} -80 0 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l79 lab=LP1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l80 lab=VSS}
T {load unit W=2 L=16 on VLQ: 3 a side carry one tail unit each (3 units a side = the 6 tail units / 2); area for flicker, as gm_int} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=MLCP2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l81 lab=VBNC}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l84 lab=LP2}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MLP2 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=l85 lab=VLQ}
C {devices/lab_pin.sym} 140 0 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l87 lab=LP2}
C {devices/lab_pin.sym} 140 30 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=MLCP3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l89 lab=VBNC}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l92 lab=LP3}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MLP3 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l93 lab=VLQ}
C {devices/lab_pin.sym} 360 0 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l95 lab=LP3}
C {devices/lab_pin.sym} 360 30 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MLCN1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l97 lab=VBNC}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l100 lab=LN1}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MLN1 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l101 lab=VLQ}
C {devices/lab_pin.sym} 620 0 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l103 lab=LN1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MLCN2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l105 lab=VBNC}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l108 lab=LN2}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MLN2 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 0 0 0 {name=l109 lab=VLQ}
C {devices/lab_pin.sym} 840 0 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l111 lab=LN2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MLCN3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l113 lab=VBNC}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l116 lab=LN3}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MLN3 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l117 lab=VLQ}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l119 lab=LN3}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} -100 150 0 0 {name=C_wire_est_outp m=1 value=8f}
C {devices/lab_pin.sym} -100 120 0 0 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} -100 180 0 0 {name=l122 lab=VSS}
T {wire load estimate (outputs run to the crossbar)} -80 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 150 0 0 {name=C_wire_est_outn m=1 value=8f}
C {devices/lab_pin.sym} 100 120 0 0 {name=l123 lab=OUTN}
C {devices/lab_pin.sym} 100 180 0 0 {name=l124 lab=VSS}
T {wire load estimate} 120 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 150 0 0 {name=C_wire_est_cs1 m=1 value=3f}
C {devices/lab_pin.sym} 300 120 0 0 {name=l125 lab=CS1}
C {devices/lab_pin.sym} 300 180 0 0 {name=l126 lab=VSS}
T {wire load estimate} 320 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 150 0 0 {name=C_wire_est_cs2 m=1 value=3f}
C {devices/lab_pin.sym} 500 120 0 0 {name=l127 lab=CS2}
C {devices/lab_pin.sym} 500 180 0 0 {name=l128 lab=VSS}
T {wire load estimate} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MTR L=9 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMTRg lab=VTQ}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=lMTRb lab=VDD}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=lMTRd lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=lMTRs lab=TR}
T {replica tail unit on VTQ, as MT11: one unit of this cell's tail, normal or test mode} 1340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MTRC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=lMTRCg lab=VBPC}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=lMTRCb lab=VDD}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=lMTRCd lab=TR}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=lMTRCs lab=VLQ}
T {replica tail cascode, as MTC11} 1340 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MLCR L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lMLCRg lab=VBNC}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=lMLCRb lab=VSS}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=lMLCRd lab=VLQ}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=lMLCRs lab=LR}
T {replica load cascode on VBNC, as MLCP1: LR sits where the loads' drains sit; the load unit's gate is taken from its drain (VLQ)} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MLR L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lMLRg lab=VLQ}
C {devices/lab_pin.sym} 1320 0 0 0 {name=lMLRb lab=VSS}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=lMLRd lab=LR}
C {devices/lab_pin.sym} 1320 30 0 0 {name=lMLRs lab=VSS}
T {replica load unit W=2 L=16: sets VLQ so that each load carries one tail unit} 1340 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 150 0 0 {name=C_wire_est_vlq m=1 value=8f}
C {devices/lab_pin.sym} 700 120 0 0 {name=l129 lab=VLQ}
C {devices/lab_pin.sym} 700 180 0 0 {name=l130 lab=VSS}
T {wire load estimate: VLQ to six load gates} 720 140 0 0 0.2 0.2 {}
