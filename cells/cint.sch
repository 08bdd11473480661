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
T {MIM per cell: 14 units = 10,500 um^2} -400 -612 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 640 320 0 0 {name=C_wire_est_p m=1 value=70f}
C {devices/lab_pin.sym} 640 290 0 0 {name=l29 lab=P}
C {devices/lab_pin.sym} 640 350 0 0 {name=l30 lab=VSS}
T {estimate: the 3 C_f bottom plates on P (metal3, about 790 um^2 each, about 0.02 fF/um^2 to substrate plus fringe) and P's wire} 685 310 0 0 0.15 0.15 {}
C {devices/capa.sym} 1060 320 0 0 {name=C_wire_est_n m=1 value=70f}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l31 lab=N}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l32 lab=VSS}
T {estimate: the 3 C_f bottom plates on N and N's wire, as for P} 1105 310 0 0 0.15 0.15 {}
