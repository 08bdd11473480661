v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=TRIM0}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=TRIM1}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=TRIM2}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=TEST}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VCM}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VBPT}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VBPC}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VBNC}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VBG}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=VBPR}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=IAMP}
T {bias: every current of the channel from IREF (10 nA x ptat, fed from VDD into the IREF pin); no self-biased loop, so no start-up device} -400 -700 0 0 0.2 0.2 {}
T {Trim: I_U = I_N (12 + code)/15.5 per tail unit, I_N = 0.65 IREF; DAC unit = IREF/24 (24-unit reference diode, 1 unit a DAC branch): 0.6458 IREF/15.5 a unit} -400 -678 0 0 0.2 0.2 {}
T {VBPT: diode-connected tail unit + cascode (the stack every tail copies), fed by the DAC through a VBNC cascode} -400 -656 0 0 0.2 0.2 {}
T {VBPC = VDD - [VSG(hvt L=20) - VSG(follower W=8 L=1) + VSG(L=20 diode)]: an hvt-less-regular Vth step that tracks over corners; tail V_SD about 0.23 V} -400 -634 0 0 0.2 0.2 {}
T {VBNC = VGS(load replica) + VGS(cascode replica): the load unit sees V_DS about VGS of a load at 1/4 tail unit (0.3-0.45 V)} -400 -612 0 0 0.2 0.2 {}
T {VCM = VDD - VSG(hvt pfet diode) + VGS(nfet diode, isolated p-well in deep n-well: bulk on its source): Vth terms of opposite type, 0.50 V +- 0.03 over corners} -400 -590 0 0 0.2 0.2 {}
T {VBG = VCM - VSG(A) + VSG(B) - VSG(C): A, C at 1/48 of the input unit's density, B at its density: the loop reproduces the input unit with its} -400 -568 0 0 0.2 0.2 {}
T {  source 0.20 V above its bulk (exp(0.2/U_T) = 48 x 48 in weak inversion; PTAT like the offset it replaces). Each pfet's well on its own source.} -400 -546 0 0 0.2 0.2 {}
T {VBPR: VBPT through a transmission gate while TEST = 1, pulled to VDD while TEST = 0. IAMP: 0.5 IREF through a pfet mirror while TEST = 1.} -400 -524 0 0 0.2 0.2 {}
T {Budget at tt: IREF 10 + master 6.7 + 4 x 1.6 (pfet sources) + VCM diode 2.3 + VBPC diode 0.9 = 26 nA from VDD (limit 35)} -400 -502 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MIt0bp L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l1 lab=t0b}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=TRIM0}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
T {decode TRIM0: inverter from VDD, L=1 for low leakage} -155 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MIt0bn L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=t0b}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=TRIM0}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VSS}
T {inverter nfet, L=1} 265 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MIt0p L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=t0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=t0b}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {second inverter: clean 0/VDD switch gate} 685 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MIt0n L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l13 lab=t0}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=t0b}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 lab=VSS}
T {inverter nfet, L=1} 1105 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MIt1bp L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=t1b}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=TRIM1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l20 lab=VDD}
T {decode TRIM1: inverter from VDD, L=1 for low leakage} 1525 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MIt1bn L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l21 lab=t1b}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=TRIM1}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l24 lab=VSS}
T {inverter nfet, L=1} 1945 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 160 0 0 {name=MIt1p L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 190 0 0 {name=l25 lab=t1}
C {devices/lab_pin.sym} -220 160 0 0 {name=l26 lab=t1b}
C {devices/lab_pin.sym} -180 130 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -180 160 0 0 {name=l28 lab=VDD}
T {second inverter: clean 0/VDD switch gate} -155 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MIt1n L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l29 lab=t1}
C {devices/lab_pin.sym} 200 160 0 0 {name=l30 lab=t1b}
C {devices/lab_pin.sym} 240 190 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 240 160 0 0 {name=l32 lab=VSS}
T {inverter nfet, L=1} 265 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=MIt2bp L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l33 lab=t2b}
C {devices/lab_pin.sym} 620 160 0 0 {name=l34 lab=TRIM2}
C {devices/lab_pin.sym} 660 130 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 660 160 0 0 {name=l36 lab=VDD}
T {decode TRIM2: inverter from VDD, L=1 for low leakage} 685 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MIt2bn L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l37 lab=t2b}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l38 lab=TRIM2}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l40 lab=VSS}
T {inverter nfet, L=1} 1105 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 160 0 0 {name=MIt2p L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l41 lab=t2}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l42 lab=t2b}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l44 lab=VDD}
T {second inverter: clean 0/VDD switch gate} 1525 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MIt2n L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l45 lab=t2}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l46 lab=t2b}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l48 lab=VSS}
T {inverter nfet, L=1} 1945 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 320 0 0 {name=MItsbp L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 350 0 0 {name=l49 lab=tsb}
C {devices/lab_pin.sym} -220 320 0 0 {name=l50 lab=TEST}
C {devices/lab_pin.sym} -180 290 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -180 320 0 0 {name=l52 lab=VDD}
T {decode TEST: inverter from VDD, L=1 for low leakage} -155 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 320 0 0 {name=MItsbn L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 290 0 0 {name=l53 lab=tsb}
C {devices/lab_pin.sym} 200 320 0 0 {name=l54 lab=TEST}
C {devices/lab_pin.sym} 240 350 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 240 320 0 0 {name=l56 lab=VSS}
T {inverter nfet, L=1} 265 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=MItsp L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 350 0 0 {name=l57 lab=ts}
C {devices/lab_pin.sym} 620 320 0 0 {name=l58 lab=tsb}
C {devices/lab_pin.sym} 660 290 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 660 320 0 0 {name=l60 lab=VDD}
T {second inverter: clean 0/VDD switch gate} 685 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=MItsn L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l61 lab=ts}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l62 lab=tsb}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l64 lab=VSS}
T {inverter nfet, L=1} 1105 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 320 0 0 {name=MNRC L=2 W=1 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l65 lab=IREF}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l67 lab=nref}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l68 lab=VSS}
T {reference cascode diode, 3 units for 10 nA (DAC cascode has 2 for 6.7 nA): IREF pin is the cascode gate} 1525 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MNREF L=8 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l69 lab=nref}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l70 lab=nref}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l72 lab=VSS}
T {IREF diode: 24 units of W=1 L=8, IREF/24 = 0.42 nA each} 1945 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=MNF L=8 W=1 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 0 {name=l73 lab=ndac}
C {devices/lab_pin.sym} -220 480 0 0 {name=l74 lab=nref}
C {devices/lab_pin.sym} -180 510 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l76 lab=VSS}
T {12 fixed DAC units: 12 I_N/15.5} -155 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 480 0 0 {name=MNB0 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l77 lab=nd0}
C {devices/lab_pin.sym} 200 480 0 0 {name=l78 lab=nref}
C {devices/lab_pin.sym} 240 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 240 480 0 0 {name=l80 lab=VSS}
T {trim bit 0: 1 DAC unit(s), I_N/15.5 each} 265 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=MNS0 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 0 {name=l81 lab=ndac}
C {devices/lab_pin.sym} 620 480 0 0 {name=l82 lab=t0}
C {devices/lab_pin.sym} 660 510 0 0 {name=l83 lab=nd0}
C {devices/lab_pin.sym} 660 480 0 0 {name=l84 lab=VSS}
T {switch of bit 0, on when TRIM0 = 1} 685 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 480 0 0 {name=MNB1 L=8 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l85 lab=nd1}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l86 lab=nref}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l88 lab=VSS}
T {trim bit 1: 2 DAC unit(s), I_N/15.5 each} 1105 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MNS1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l89 lab=ndac}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l90 lab=t1}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l91 lab=nd1}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l92 lab=VSS}
T {switch of bit 1, on when TRIM1 = 1} 1525 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=MNB2 L=8 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 450 0 0 {name=l93 lab=nd2}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l94 lab=nref}
C {devices/lab_pin.sym} 1920 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l96 lab=VSS}
T {trim bit 2: 4 DAC unit(s), I_N/15.5 each} 1945 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 640 0 0 {name=MNS2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 610 0 0 {name=l97 lab=ndac}
C {devices/lab_pin.sym} -220 640 0 0 {name=l98 lab=t2}
C {devices/lab_pin.sym} -180 670 0 0 {name=l99 lab=nd2}
C {devices/lab_pin.sym} -180 640 0 0 {name=l100 lab=VSS}
T {switch of bit 2, on when TRIM2 = 1} -155 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 640 0 0 {name=MNDC L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 610 0 0 {name=l101 lab=VBPT}
C {devices/lab_pin.sym} 200 640 0 0 {name=l102 lab=IREF}
C {devices/lab_pin.sym} 240 670 0 0 {name=l103 lab=ndac}
C {devices/lab_pin.sym} 240 640 0 0 {name=l104 lab=VSS}
T {DAC cascode on the IREF pin (not VBNC: no loop that rests at zero); DAC drains at the diode VGS} 265 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=MPMT L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 0 {name=l105 lab=pms}
C {devices/lab_pin.sym} 620 640 0 0 {name=l106 lab=VBPT}
C {devices/lab_pin.sym} 660 610 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 660 640 0 0 {name=l108 lab=VDD}
T {master tail unit: carries I_U = 6.71 nA at code 4} 685 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 640 0 0 {name=MPMC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l109 lab=VBPT}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l110 lab=VBPC}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l111 lab=pms}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l112 lab=VDD}
T {master tail cascode: the master sees the tails' V_SD} 1105 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 640 0 0 {name=MPHA L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l113 lab=n1}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l114 lab=n1}
C {devices/lab_pin.sym} 1500 610 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l116 lab=VDD}
T {hvt diode at 0.83 nA: hvt-regular Vth step about 0.12 V} 1525 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MNK1 L=8 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 0 {name=l117 lab=n1}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l118 lab=nref}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l120 lab=VSS}
T {sink 2 DAC units (0.83 nA)} 1945 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 800 0 0 {name=MPRC L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 830 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} -220 800 0 0 {name=l122 lab=n1}
C {devices/lab_pin.sym} -180 770 0 0 {name=l123 lab=nm}
C {devices/lab_pin.sym} -180 800 0 0 {name=l124 lab=nm}
T {follower up, wide and short: low VSG (own well on nm)} -155 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 800 0 0 {name=MPS1A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 830 0 0 {name=l125 lab=s1m}
C {devices/lab_pin.sym} 200 800 0 0 {name=l126 lab=VBPT}
C {devices/lab_pin.sym} 240 770 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=l128 lab=VDD}
T {source for nm: two W=0.5 L=20 in series on VBPT, 1.6 nA} 265 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 800 0 0 {name=MPS1B L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 830 0 0 {name=l129 lab=nm}
C {devices/lab_pin.sym} 620 800 0 0 {name=l130 lab=VBPT}
C {devices/lab_pin.sym} 660 770 0 0 {name=l131 lab=s1m}
C {devices/lab_pin.sym} 660 800 0 0 {name=l132 lab=VDD}
T {second half of the 1.6 nA source} 685 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 800 0 0 {name=MPHB L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l133 lab=VBPC}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l134 lab=VBPC}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l135 lab=nm}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l136 lab=nm}
T {diode down, long L: adds the L=20 vs L=2 VSG step (own well)} 1105 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 800 0 0 {name=MNK2 L=8 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l137 lab=VBPC}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l138 lab=nref}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l140 lab=VSS}
T {sink of VBPC diode, 0.83 nA} 1525 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MPS2A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l141 lab=s2m}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l142 lab=VBPT}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l144 lab=VDD}
T {VBNC source: 1.6 nA} 1945 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 960 0 0 {name=MPS2B L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 990 0 0 {name=l145 lab=VBNC}
C {devices/lab_pin.sym} -220 960 0 0 {name=l146 lab=VBPT}
C {devices/lab_pin.sym} -180 930 0 0 {name=l147 lab=s2m}
C {devices/lab_pin.sym} -180 960 0 0 {name=l148 lab=VDD}
T {second half of the source} -155 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 960 0 0 {name=MNNC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 930 0 0 {name=l149 lab=VBNC}
C {devices/lab_pin.sym} 200 960 0 0 {name=l150 lab=VBNC}
C {devices/lab_pin.sym} 240 990 0 0 {name=l151 lab=nbn}
C {devices/lab_pin.sym} 240 960 0 0 {name=l152 lab=VSS}
T {load-cascode replica diode} 265 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MNNL L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 0 {name=l153 lab=nbn}
C {devices/lab_pin.sym} 620 960 0 0 {name=l154 lab=nbn}
C {devices/lab_pin.sym} 660 990 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 660 960 0 0 {name=l156 lab=VSS}
T {load-unit replica diode: loads see V_DS of about this VGS} 685 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 960 0 0 {name=MPS3A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l157 lab=s3m}
C {devices/lab_pin.sym} 1040 960 0 0 {name=l158 lab=VBPT}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l160 lab=VDD}
T {VCM source: 1.6 nA} 1105 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MPS3B L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 990 0 0 {name=l161 lab=VCM}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l162 lab=VBPT}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l163 lab=s3m}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l164 lab=VDD}
T {second half of the source} 1525 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 960 0 0 {name=MPHV L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 990 0 0 {name=l165 lab=na}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l166 lab=na}
C {devices/lab_pin.sym} 1920 930 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l168 lab=VDD}
T {hvt pfet diode from VDD, about 2.3 nA} 1945 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1120 0 0 {name=MNV L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1090 0 0 {name=l169 lab=VCM}
C {devices/lab_pin.sym} -220 1120 0 0 {name=l170 lab=VCM}
C {devices/lab_pin.sym} -180 1150 0 0 {name=l171 lab=na}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l172 lab=na}
T {nfet diode on na, isolated p-well (deep n-well) tied to its source: VCM = VDD - VSG_p + VGS_n} -155 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1120 0 0 {name=MNK3 L=8 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1090 0 0 {name=l173 lab=na}
C {devices/lab_pin.sym} 200 1120 0 0 {name=l174 lab=nref}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l176 lab=VSS}
T {sink of VCM branch: 8 DAC units (3.3 nA)} 265 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1120 0 0 {name=MPGA L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l177 lab=xg}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l178 lab=xg}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l180 lab=VCM}
T {A: W=40 L=1 diode at 0.42 nA, 1/48 of the input-unit density; well on VCM} 685 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1120 0 0 {name=MNK4 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1090 0 0 {name=l181 lab=xg}
C {devices/lab_pin.sym} 1040 1120 0 0 {name=l182 lab=nref}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l184 lab=VSS}
T {sink of A: 1 DAC unit} 1105 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1120 0 0 {name=MPGB L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1150 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1460 1120 0 0 {name=l186 lab=xg}
C {devices/lab_pin.sym} 1500 1090 0 0 {name=l187 lab=ny}
C {devices/lab_pin.sym} 1500 1120 0 0 {name=l188 lab=ny}
T {B: follower at the input-unit density (1.2 nA, W/L 1.5); well on ny} 1525 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1120 0 0 {name=MPS4A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1150 0 0 {name=l189 lab=s4m}
C {devices/lab_pin.sym} 1880 1120 0 0 {name=l190 lab=VBPT}
C {devices/lab_pin.sym} 1920 1090 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l192 lab=VDD}
T {ny source: 1.6 nA} 1945 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1280 0 0 {name=MPS4B L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1310 0 0 {name=l193 lab=ny}
C {devices/lab_pin.sym} -220 1280 0 0 {name=l194 lab=VBPT}
C {devices/lab_pin.sym} -180 1250 0 0 {name=l195 lab=s4m}
C {devices/lab_pin.sym} -180 1280 0 0 {name=l196 lab=VDD}
T {second half of the source} -155 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1280 0 0 {name=MPGC L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1310 0 0 {name=l197 lab=VBG}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l198 lab=VBG}
C {devices/lab_pin.sym} 240 1250 0 0 {name=l199 lab=ny}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l200 lab=ny}
T {C: as A, diode down to VBG; well on ny} 265 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1280 0 0 {name=MNK5 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1250 0 0 {name=l201 lab=VBG}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l202 lab=nref}
C {devices/lab_pin.sym} 660 1310 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 660 1280 0 0 {name=l204 lab=VSS}
T {sink of C: 1 DAC unit} 685 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1280 0 0 {name=MPRP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l205 lab=VBPR}
C {devices/lab_pin.sym} 1040 1280 0 0 {name=l206 lab=tsb}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l207 lab=VBPT}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l208 lab=VDD}
T {VBPR pass pfet, on while TEST = 1} 1105 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1280 0 0 {name=MNRN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1250 0 0 {name=l209 lab=VBPR}
C {devices/lab_pin.sym} 1460 1280 0 0 {name=l210 lab=ts}
C {devices/lab_pin.sym} 1500 1310 0 0 {name=l211 lab=VBPT}
C {devices/lab_pin.sym} 1500 1280 0 0 {name=l212 lab=VSS}
T {VBPR pass nfet, on while TEST = 1} 1525 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1280 0 0 {name=MPRU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1310 0 0 {name=l213 lab=VBPR}
C {devices/lab_pin.sym} 1880 1280 0 0 {name=l214 lab=ts}
C {devices/lab_pin.sym} 1920 1250 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l216 lab=VDD}
T {VBPR to VDD while TEST = 0 (rectifier off)} 1945 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1440 0 0 {name=MNA L=8 W=1 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1410 0 0 {name=l217 lab=ni1}
C {devices/lab_pin.sym} -220 1440 0 0 {name=l218 lab=nref}
C {devices/lab_pin.sym} -180 1470 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} -180 1440 0 0 {name=l220 lab=VSS}
T {IAMP reference: 12 DAC units = 0.5 IREF} -155 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1440 0 0 {name=MNAC L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1410 0 0 {name=l221 lab=nia}
C {devices/lab_pin.sym} 200 1440 0 0 {name=l222 lab=IREF}
C {devices/lab_pin.sym} 240 1470 0 0 {name=l223 lab=ni1}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l224 lab=VSS}
T {IAMP reference cascode on the IREF pin (W 1.5 for 5 nA vs 3 units for 10 nA): mirror drain at the diode VGS} 265 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1440 0 0 {name=MNAS L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l225 lab=pia}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l226 lab=ts}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l227 lab=nia}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l228 lab=VSS}
T {switch: IAMP reference only while TEST = 1} 685 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1440 0 0 {name=MPAD L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l229 lab=pia}
C {devices/lab_pin.sym} 1040 1440 0 0 {name=l230 lab=pia}
C {devices/lab_pin.sym} 1080 1410 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1080 1440 0 0 {name=l232 lab=VDD}
T {IAMP mirror diode, L=8 like the tail unit} 1105 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1440 0 0 {name=MPAO L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l233 lab=ni2}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l234 lab=pia}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l236 lab=VDD}
T {IAMP mirror output, 1:1} 1525 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1440 0 0 {name=MPASW L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1470 0 0 {name=l237 lab=IAMP}
C {devices/lab_pin.sym} 1880 1440 0 0 {name=l238 lab=tsb}
C {devices/lab_pin.sym} 1920 1410 0 0 {name=l239 lab=ni2}
C {devices/lab_pin.sym} 1920 1440 0 0 {name=l240 lab=VDD}
T {IAMP output switch, on while TEST = 1} 1945 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1600 0 0 {name=MPAPU L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1630 0 0 {name=l241 lab=pia}
C {devices/lab_pin.sym} -220 1600 0 0 {name=l242 lab=ts}
C {devices/lab_pin.sym} -180 1570 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} -180 1600 0 0 {name=l244 lab=VDD}
T {mirror gate to VDD while TEST = 0: IAMP zero} -155 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 1600 0 0 {name=C_wire_est_vbpt m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l245 lab=VBPT}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l246 lab=VSS}
T {estimate: wire load inside bias on VBPT} 245 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1600 0 0 {name=C_wire_est_vbpc m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l247 lab=VBPC}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l248 lab=VSS}
T {estimate: wire load inside bias on VBPC} 665 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 1060 1600 0 0 {name=C_wire_est_vbnc m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l249 lab=VBNC}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l250 lab=VSS}
T {estimate: wire load inside bias on VBNC} 1085 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 1480 1600 0 0 {name=C_wire_est_vcm m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l251 lab=VCM}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l252 lab=VSS}
T {estimate: wire load inside bias on VCM} 1505 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 1600 0 0 {name=C_wire_est_vbg m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l253 lab=VBG}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l254 lab=VSS}
T {estimate: wire load inside bias on VBG} 1925 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} -200 1760 0 0 {name=C_well_est_vcm m=1 value=65f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -200 1730 0 0 {name=l255 lab=VCM}
C {devices/lab_pin.sym} -200 1790 0 0 {name=l256 lab=VSS}
T {estimate: n-well of MPGA (W=40 L=1) to VSS, 0.1 fF/um^2 + 0.5 fF/um} -175 1750 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 1760 0 0 {name=C_well_est_ny m=1 value=70f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l257 lab=ny}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l258 lab=VSS}
T {estimate: shared n-well of MPGB, MPGC to VSS} 245 1750 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1760 0 0 {name=C_well_est_nm m=1 value=25f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l259 lab=nm}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l260 lab=VSS}
T {estimate: n-well of MPRC, MPHB to VSS} 665 1750 0 0 0.15 0.15 {}
