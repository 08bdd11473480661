* ----------------------------------------------------------------------------------------------
* load_stack.spice: stand-in of one gm_int load stack
* ----------------------------------------------------------------------------------------------
* The stand-in benches carry the gm cells' load stacks (cascode over two load units) as devices of
* their own; the sizes must follow cells/gm_int.sch.
.subckt load_stack out g vbnc vss
xc out vbnc s vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xa s g m vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xb m g vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
