* ----------------------------------------------------------------------------------------------
* cmfb.sp: the load that one cmfb puts on its node
* ----------------------------------------------------------------------------------------------
* The node is driven around VCM; a gm_int's outputs sit on it with their loads on this cmfb's
* VCMFB, as in the channel. Only the cmfb's own pin currents are measured.
.include $ROOT/benches/model/bias_pins.spice
VDDD vddd 0 {vdd}

* node drive
Vod vo 0 dc 0 ac 0
Eop outp vcmb vo 0 0.5
Eon outn vcmb vo 0 -0.5
VCP outp sp 0
VCN outn sn 0

* device under test
XDUT vddd 0 sp sn vcm vbpt vbpc vbg vcmfb cmfb

* the gm_int it controls, inputs at VCM
XLD vddb 0 vcmb vcmb outp outn vbpt vbpc vbg vbnc vcmfb gm_int

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"

* large signal: differential pin current against the node's differential voltage
dc Vod -0.48 0.48 0.01
let vin = v(vo)
let iin = i(VCP) - i(VCN)
set wr_singlescale
set wr_vecnames
wrdata iv.dat vin iin

* small signal at 1 kHz
alter Vod acmag=1
ac lin 1 1k 1k
let yi = i(VCP) - i(VCN)
let c_in = imag(yi)/(2*pi*1000)
set cin_s = "$&c_in"

echo "idd_a = $idd_s"
echo "c_in_f = $cin_s"
.endc
.end
