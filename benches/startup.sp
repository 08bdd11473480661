* ----------------------------------------------------------------------------------------------
* startup.sp: channel start-up from 0 V and from nodes at VDD
* ----------------------------------------------------------------------------------------------
* Case zero starts every node at 0 V. Case vdd holds BP and LP at VDD by bench switches until the
* supply ramp ends. The operating point of the same circuit is the reference for both.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
.param vstart=0 hold=0
vtest test_s 0 0
vinp ind_p 0 0
vinn ind_n 0 0
* bench hold switches, closed until the ramp ends when hold=1
vhold hctl 0 pwl(0 {hold} 100u {hold} 101u 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15
shbpp bpp vdd hctl 0 swhold
shbpn bpn vdd hctl 0 swhold
shlpp xdut.lpp vdd hctl 0 swhold
shlpn xdut.lpn vdd hctl 0 swhold
.control
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn) v(vcm) i(vdd)
set wr_singlescale
set wr_vecnames
op
let cm_bp_op = (v(bpp) + v(bpn)) / 2
let cm_lp_op = (v(xdut.lpp) + v(xdut.lpn)) / 2
let idd_op = -i(vdd)
let vcm_op = v(vcm)
echo "cm_bp_op $&cm_bp_op" > params.txt
echo "cm_lp_op $&cm_lp_op" >> params.txt
echo "idd_op $&idd_op" >> params.txt
echo "vcm_op $&vcm_op" >> params.txt
destroy all
tran 5u 20m 0 5u uic
let cm_bp = (v(bpp) + v(bpn)) / 2
let cm_lp = (v(xdut.lpp) + v(xdut.lpn)) / 2
let idd = -i(vdd)
wrdata startup_zero.dat cm_bp cm_lp idd
alterparam hold = 1
reset
tran 5u 20m 0 5u uic
let cm_bp = (v(bpp) + v(bpn)) / 2
let cm_lp = (v(xdut.lpp) + v(xdut.lpn)) / 2
let idd = -i(vdd)
wrdata startup_vdd.dat cm_bp cm_lp idd
.endc
.end
