* ----------------------------------------------------------------------------------------------
* channel.spice: one Golwen channel, leaf cells wired
* ----------------------------------------------------------------------------------------------
.subckt channel VDD VSS IREF TRIM0 TRIM1 TRIM2 TEST INP INN BPP BPN VCM
* bias and trim
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TEST VCM VBPT VBPC VBNC VBG IAMP bias
* G2: BP into LP
xg2 VDD VSS BPP BPN LPP LPN VBPT VBPC VBG VBNC VCMLP gm_int
* G1: LP into BP, inputs crossed
xg1 VDD VSS LPN LPP BPP BPN VBPT VBPC VBG VBNC VCMBP gm_int
* GQ, through the crossbar to BP
xgq VDD VSS INP INN BPP BPN DQP DQN VTQ VBPC VBG VBNC gm_damp
* crossbar and amplitude loop
xamp VDD VSS TEST DQP DQN BPP BPN LPP LPN VBPT IAMP VTQ VCM amp_loop
* common-mode feedback
xcmbp VDD VSS BPP BPN VCM VBPT VBPC VBG VCMBP cmfb
xcmlp VDD VSS LPP LPN VCM VBPT VBPC VBG VCMLP cmfb
* integrating capacitors
xcbp BPP BPN VSS cint
xclp LPP LPN VSS cint
.ends channel
