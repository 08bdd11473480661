* Golwen channel: the hand-written top. It wires the leaf cells and has no devices of its own.
* Ports: supply, the bench's PTAT reference current, the static trim and test pins, the
* differential input, the bandpass output and the common-mode reference.
.subckt channel VDD VSS IREF TRIM0 TRIM1 TRIM2 TEST INP INN BPP BPN VCM
* bias: cascoded mirrors from IREF, 3-bit trim of every tail, VCM, the pairs' gate bias
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TEST VCM VBPT VBPC VBNC VBG VBPR IAMP bias
* G2 integrates BP into LP, non-inverting
xg2 VDD VSS BPP BPN LPP LPN VBPT VBPC VBG VBNC VCMLP gm_int
* G1 integrates LP into BP, inverting: its inputs are crossed
xg1 VDD VSS LPN LPP BPP BPN VBPT VBPC VBG VBNC VCMBP gm_int
* GQ: pairs (INP,BPP) and (INN,BPN); its outputs reach BP through the crossbar in amp_loop;
* its loads follow its own tail (VTQ), so the BP CMFB trims only G1's loads
xgq VDD VSS INP INN BPP BPN DQP DQN VTQ VBPC VBG VBNC gm_damp
* crossbar (straight in normal mode, crossed in test mode), rectifier, C_A, tail mux for VTQ
xamp VDD VSS TEST DQP DQN BPP BPN VBPT VBPR IAMP VTQ amp_loop
* common-mode feedback of each integrator node
xcmbp VDD VSS BPP BPN VCM VBPT VBPC VBG VCMBP cmfb
xcmlp VDD VSS LPP LPN VCM VBPT VBPC VBG VCMLP cmfb
* integrating capacitors
xcbp BPP BPN VSS cint
xclp LPP LPN VSS cint
.ends channel
