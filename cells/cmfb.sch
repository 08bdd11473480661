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
T {cmfb: one tail unit (6.7 nA at code 4) under a differential-difference pair of four input units (W=10 L=1, gates VBG, each in its own n-well):} -400 -700 0 0 0.2 0.2 {}
T {side A = bulks on INP and INN, side B = both bulks on VCM. A rising node CM raises side A's |Vth| and steers current to side B.} -400 -678 0 0 0.2 0.2 {}
T {Side B feeds the VCMFB diode: two load units in series under a cascode replica, so it carries half a tail unit when each load carries one.} -400 -656 0 0 0.2 0.2 {}
T {No sense current -> VCMFB = 0 -> loads off -> the node is pulled up (R3). Side A feeds an equal dummy stack so both sides see the same V_SD.} -400 -634 0 0 0.2 0.2 {}
T {Loop: g = kb I_T / 4U_T = 13 nS into the diode, x2 mirror, x12 (BP) or x6 (LP) loads on 14 pF (12 pF) of grounded C: UGF 3.5 kHz (2 kHz).} -400 -612 0 0 0.2 0.2 {}
T {Clamps (R3): lvt pfets on a 1 nA source: MPCR (W=40 L=1, gate VCM) against MPCP/MPCN (W=0.5 L=20, gate and drain on the node):} -400 -590 0 0 0.2 0.2 {}
T {  the node takes the current only below VCM - nU_T ln(1600) = VCM - 0.25 V; 0.6 pA a side in normal operation.} -400 -568 0 0 0.2 0.2 {}
T {Current: 6.7 + 1.0 = 7.7 nA at tt (limit 8).} -400 -546 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPT L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l1 lab=st}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=VBPT}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
T {tail unit: 6.7 nA, the whole sense current} -155 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MPTC L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=cs}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=VBPC}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=st}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VDD}
T {tail cascode: tail V_SD 0.23 V} 265 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPA1 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=cs}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VBG}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=da}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=INP}
T {input unit, bulk INP (own well): side A; nf=2 with the shared middle diffusion as source: half the source junction on the node's well (R1)} 685 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=MPA2 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 lab=cs}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=VBG}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l15 lab=da}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l16 lab=INN}
T {input unit, bulk INN (own well): side A; nf=2, middle diffusion as source} 1105 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPB1 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=cs}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=VBG}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=VCMFB}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l20 lab=VCM}
T {input unit, bulk VCM (own well): side B, rises with node CM; nf=2 as side A} 1525 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPB2 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l21 lab=cs}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=VBG}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l23 lab=VCMFB}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l24 lab=VCM}
T {input unit, bulk VCM (own well): side B; nf=2} 1945 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MNDC L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 0 {name=l25 lab=VCMFB}
C {devices/lab_pin.sym} -220 160 0 0 {name=l26 lab=VCMFB}
C {devices/lab_pin.sym} -180 190 0 0 {name=l27 lab=dm1}
C {devices/lab_pin.sym} -180 160 0 0 {name=l28 lab=VSS}
T {cascode replica of the diode (gate on VCMFB: no VBNC port); W=1.5 trims the half-load ratio to 1:2 (CM error under 8 mV)} -155 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MND1 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l29 lab=dm1}
C {devices/lab_pin.sym} 200 160 0 0 {name=l30 lab=VCMFB}
C {devices/lab_pin.sym} 240 190 0 0 {name=l31 lab=dm2}
C {devices/lab_pin.sym} 240 160 0 0 {name=l32 lab=VSS}
T {load unit W=2 L=16 as in gm_int, upper of two in series: the diode is half a load} 265 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MND2 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 0 {name=l33 lab=dm2}
C {devices/lab_pin.sym} 620 160 0 0 {name=l34 lab=VCMFB}
C {devices/lab_pin.sym} 660 190 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 160 0 0 {name=l36 lab=VSS}
T {load unit, lower: side B's 3.35 nA sets 6.7 nA a load} 685 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MNXC L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l37 lab=da}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l38 lab=da}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l39 lab=xm1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l40 lab=VSS}
T {dummy stack for side A: same V_SD as side B (same W=1.5)} 1105 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=MNX1 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l41 lab=xm1}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l42 lab=da}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l43 lab=xm2}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l44 lab=VSS}
T {dummy load unit} 1525 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNX2 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l45 lab=xm2}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l46 lab=da}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l48 lab=VSS}
T {dummy load unit} 1945 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 320 0 0 {name=MPK1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 350 0 0 {name=l49 lab=k1}
C {devices/lab_pin.sym} -220 320 0 0 {name=l50 lab=VBPT}
C {devices/lab_pin.sym} -180 290 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -180 320 0 0 {name=l52 lab=VDD}
T {clamp source: three W=0.5 L=20 in series on VBPT, 1.0 nA} -155 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 320 0 0 {name=MPK2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 350 0 0 {name=l53 lab=k2}
C {devices/lab_pin.sym} 200 320 0 0 {name=l54 lab=VBPT}
C {devices/lab_pin.sym} 240 290 0 0 {name=l55 lab=k1}
C {devices/lab_pin.sym} 240 320 0 0 {name=l56 lab=VDD}
T {clamp source, middle} 265 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=MPK3 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 350 0 0 {name=l57 lab=scl}
C {devices/lab_pin.sym} 620 320 0 0 {name=l58 lab=VBPT}
C {devices/lab_pin.sym} 660 290 0 0 {name=l59 lab=k2}
C {devices/lab_pin.sym} 660 320 0 0 {name=l60 lab=VDD}
T {clamp source, lower} 685 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 320 0 0 {name=MPCR L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l62 lab=VCM}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l63 lab=scl}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l64 lab=scl}
T {clamp reference: lvt, wide: S/L 1600x the node devices, keeps VSG and headroom low} 1105 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 320 0 0 {name=MPCP L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l65 lab=INP}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l67 lab=scl}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l68 lab=scl}
T {clamp of INP: takes the 1 nA only when INP < VCM - 0.25 V} 1525 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 320 0 0 {name=MPCN L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l69 lab=INN}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l71 lab=scl}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l72 lab=scl}
T {clamp of INN} 1945 310 0 0 0.15 0.15 {}
C {devices/capa.sym} -200 480 0 0 {name=C_well_est_inp m=1 value=23f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -200 450 0 0 {name=l73 lab=INP}
C {devices/lab_pin.sym} -200 510 0 0 {name=l74 lab=VSS}
T {estimate: n-well of MPA1 (W=10 L=1, 1.3 um overlap) to VSS} -175 470 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 480 0 0 {name=C_well_est_inn m=1 value=23f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 220 450 0 0 {name=l75 lab=INN}
C {devices/lab_pin.sym} 220 510 0 0 {name=l76 lab=VSS}
T {estimate: n-well of MPA2 to VSS} 245 470 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 480 0 0 {name=C_well_est_vcm m=1 value=46f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 640 450 0 0 {name=l77 lab=VCM}
C {devices/lab_pin.sym} 640 510 0 0 {name=l78 lab=VSS}
T {estimate: n-wells of MPB1, MPB2 to VSS} 665 470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1060 480 0 0 {name=C_well_est_scl m=1 value=70f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l79 lab=scl}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l80 lab=VSS}
T {estimate: shared n-well of the clamp pfets to VSS} 1085 470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1480 480 0 0 {name=C_wire_est_vcmfb m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l81 lab=VCMFB}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l82 lab=VSS}
T {estimate: VCMFB wire to the load units} 1505 470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 480 0 0 {name=C_wire_est_cs m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l83 lab=cs}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l84 lab=VSS}
T {estimate: common-source wire} 1925 470 0 0 0.15 0.15 {}
