v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
T {cint: integrating capacitor of one node, cap_mim_m3_1 only (kit density 2 fF/um^2 on (W+0.15)(L+0.15), from the model)} -400 -700 0 0 0.2 0.2 {}
T {Unit piece W = L = 27.24 um: 2 fF x 27.39^2 = 1.500 pF; every piece at most 28 um a side} -400 -678 0 0 0.2 0.2 {}
T {C_f = 9 pF floating P-N: two 4.5 pF halves (3 units each) with swapped plates, so each node sees the same top/bottom-plate parasitics} -400 -656 0 0 0.2 0.2 {}
T {C_g = 6 pF from each of P and N to VSS (4 units each, top plate on the node): per side 2 C_f + C_g = 24 pF differential} -400 -634 0 0 0.2 0.2 {}
T {MIM per cell: 14 units = 10,500 um^2, plus 21 dummy units (20 in the ring, 1 at the centre)} -400 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CFA0 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=N}
T {C_f half A unit 0: top plate on P (1.5 pF)} -155 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=CFA1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=P}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 lab=N}
T {C_f half A unit 1: top plate on P (1.5 pF)} 265 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CFA2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=P}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=N}
T {C_f half A unit 2: top plate on P (1.5 pF)} 685 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=CFB0 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l7 lab=N}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l8 lab=P}
T {C_f half B unit 0: top plate on N (1.5 pF)} 1105 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=CFB1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l9 lab=N}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l10 lab=P}
T {C_f half B unit 1: top plate on N (1.5 pF)} 1525 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CFB2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l11 lab=N}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l12 lab=P}
T {C_f half B unit 2: top plate on N (1.5 pF)} 1945 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=CGP0 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 130 0 0 {name=l13 lab=P}
C {devices/lab_pin.sym} -200 190 0 0 {name=l14 lab=VSS}
T {C_g of P unit 0: 1.5 pF to VSS} -155 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 160 0 0 {name=CGP1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=P}
C {devices/lab_pin.sym} 220 190 0 0 {name=l16 lab=VSS}
T {C_g of P unit 1: 1.5 pF to VSS} 265 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=CGP2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 0 {name=l17 lab=P}
C {devices/lab_pin.sym} 640 190 0 0 {name=l18 lab=VSS}
T {C_g of P unit 2: 1.5 pF to VSS} 685 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 160 0 0 {name=CGP3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l19 lab=P}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l20 lab=VSS}
T {C_g of P unit 3: 1.5 pF to VSS} 1105 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 160 0 0 {name=CGN0 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l21 lab=N}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l22 lab=VSS}
T {C_g of N unit 0: 1.5 pF to VSS} 1525 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=CGN1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l23 lab=N}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l24 lab=VSS}
T {C_g of N unit 1: 1.5 pF to VSS} 1945 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 320 0 0 {name=CGN2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 290 0 0 {name=l25 lab=N}
C {devices/lab_pin.sym} -200 350 0 0 {name=l26 lab=VSS}
T {C_g of N unit 2: 1.5 pF to VSS} -155 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 320 0 0 {name=CGN3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=N}
C {devices/lab_pin.sym} 220 350 0 0 {name=l28 lab=VSS}
T {C_g of N unit 3: 1.5 pF to VSS} 265 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 480 0 0 {name=DUM0 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 450 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -200 510 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 480 0 0 {name=DUM1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 510 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 480 0 0 {name=DUM2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 640 510 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 480 0 0 {name=DUM3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=DUM4 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 480 0 0 {name=DUM5 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 480 0 0 {name=DUM6 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2320 510 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 640 0 0 {name=DUM7 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 610 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -200 670 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 640 0 0 {name=DUM8 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 220 670 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 640 0 0 {name=DUM9 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 640 670 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 640 0 0 {name=DUM10 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 640 0 0 {name=DUM11 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 640 0 0 {name=DUM12 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 640 0 0 {name=DUM13 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 800 0 0 {name=DUM14 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 770 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -200 830 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 800 0 0 {name=DUM15 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 830 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 800 0 0 {name=DUM16 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 770 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 640 830 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 800 0 0 {name=DUM17 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 800 0 0 {name=DUM18 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=DUM19 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 800 0 0 {name=DUM20 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l74 lab=VSS}
T {Dummies: both plates on VSS, 20 round the array and 1 at its centre; LVS drops them as shorted devices} -200 420 0 0 0.15 0.15 {}
