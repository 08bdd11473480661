* ------------------------------------------------------------------------------------------
* gm_int_alone.sp: one extracted gm_int, transconductance at VCM
* ------------------------------------------------------------------------------------------
* The bias lines come from the real bias cell (schematic) at code 4. The outputs are held at
* VCM through current probes and a servo sets VCMFB so that their mean current is zero.
.include $ROOT/benches/model/bias_pins.spice

VDDD vddd 0 {vdd}

* ---- input drive: differential vd on the bulks about VCM ----
Vdm vd 0 0
Eip ip0 vcmb vd 0 0.5
Ein in0 vcmb vd 0 -0.5
VAP ip0 inp dc 0 ac 0
VAN in0 inn dc 0 ac 0

* ---- device under test, outputs held at VCM through current probes ----
XDUT vddd 0 inp inn doutp doutn vbpt vbpc vbg vbnc vcmfb gm_int
VSP doutp vcmb 0
VSN doutn vcmb 0

* ---- VCMFB servo: mean output current to zero ----
Bcm vcmft 0 v = 0.5 + 1e9*(i(VSP)+i(VSN))
Rcm vcmft vcmfb 1G
Ccm vcmfb 0 1

.control
set num_threads=1
op
let vsd_in = v(xdut.cs) - v(vcmb)
let idd_na = -i(VDDD)*1e9
echo "op: vcm $&v(vcm) vbpt $&v(vbpt) vbpc $&v(vbpc) vbnc $&v(vbnc) vbg $&v(vbg) vcmfb $&v(vcmfb) cs $&v(xdut.cs)"
set vsd_in_s = "$&vsd_in"
set idd_s = "$&idd_na"

* ---- input capacitance of each side at 1 kHz, the other side held: the probe's minus side is
* the input, which so sees -1 V, and C is minus the current's imaginary part over omega ----
alter @VAP[acmag] = 1
ac lin 1 1k 1k
let c_inp_ff = -1e15*imag(i(VAP))/(2*pi*1e3)
set c_inp_s = "$&c_inp_ff"
alter @VAP[acmag] = 0
alter @VAN[acmag] = 1
ac lin 1 1k 1k
let c_inn_ff = -1e15*imag(i(VAN))/(2*pi*1e3)
set c_inn_s = "$&c_inn_ff"

* ---- slope of the differential output current through vd = 0 ----
dc Vdm -0.002 0.002 0.001
let idf = i(VSP) - i(VSN)
let g_ns = 1e9*(idf[3] - idf[1])/(v(vd)[3] - v(vd)[1])
let vsd_in_v = $vsd_in_s
let idd_na = $idd_s
let c_inp_ff = $c_inp_s
let c_inn_ff = $c_inn_s
let c_in_mismatch_pct = 200*abs(c_inp_ff - c_inn_ff)/(c_inp_ff + c_inn_ff)
echo "c_inp_ff = $&c_inp_ff"
echo "c_inn_ff = $&c_inn_ff"
echo "c_in_mismatch_pct = $&c_in_mismatch_pct"
echo "g_ns = $&g_ns"
echo "vsd_in_v = $&vsd_in_v"
echo "idd_na = $&idd_na"
.endc
.end
