* ------------------------------------------------------------------------------------------
* gm_damp_alone.sp: gm_damp alone, GQ at the common mode
* ------------------------------------------------------------------------------------------
* The bias lines come from the real bias cell (schematic) at code 4, and VTQ is VBPT as
* amp_loop sets it in normal mode.
.include $ROOT/benches/model/bias_pins.spice

VDDD vddd 0 {vdd}

* ---- inputs: differential vd on INP/INN, FB inputs held at VCM ----
Vdm vd 0 dc 0
Eip ip0 vcmb vd 0 0.5
Ein in0 vcmb vd 0 -0.5
Efp fp0 0 vcmb 0 1
Efn fn0 0 vcmb 0 1
VAP ip0 inp dc 0 ac 0
VAN in0 inn dc 0 ac 0
VAFP fp0 fbp dc 0 ac 0
VAFN fn0 fbn dc 0 ac 0

* ---- device under test, outputs held at VCM ----
XDUT vddd 0 inp inn fbp fbn doutp doutn vbpt vbpc vbg vbnc gm_damp
VSP doutp vcmb 0
VSN doutn vcmb 0

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"
echo "op: vdd $&v(vddd) vcm $&v(vcm) vbpt $&v(vbpt) vbpc $&v(vbpc) vbnc $&v(vbnc) vbg $&v(vbg)"

* ---- input capacitance of each input at 1 kHz, the others held: each probe's minus side is the
* input, which so sees -1 V, and C is minus the current's imaginary part over omega ----
alter @VAP[acmag] = 1
ac lin 1 1k 1k
let c = -1e15*imag(i(VAP))/(2*pi*1e3)
set c_inp_s = "$&c"
alter @VAP[acmag] = 0
alter @VAN[acmag] = 1
ac lin 1 1k 1k
let c = -1e15*imag(i(VAN))/(2*pi*1e3)
set c_inn_s = "$&c"
alter @VAN[acmag] = 0
alter @VAFP[acmag] = 1
ac lin 1 1k 1k
let c = -1e15*imag(i(VAFP))/(2*pi*1e3)
set c_fbp_s = "$&c"
alter @VAFP[acmag] = 0
alter @VAFN[acmag] = 1
ac lin 1 1k 1k
let c = -1e15*imag(i(VAFN))/(2*pi*1e3)
set c_fbn_s = "$&c"

* ---- slope of the differential output current through vd = 0 ----
dc Vdm -0.001 0.001 0.001
let idf = i(VSP) - i(VSN)
let gq = (idf[2] - idf[0]) / 0.002
let gq_ns = gq*1e9
let idd_na = $idd_s*1e9
let c_inp_ff = $c_inp_s
let c_inn_ff = $c_inn_s
let c_fbp_ff = $c_fbp_s
let c_fbn_ff = $c_fbn_s
let c_in_mismatch_pct = 200*abs(c_inp_ff - c_inn_ff)/(c_inp_ff + c_inn_ff)
let c_fb_mismatch_pct = 200*abs(c_fbp_ff - c_fbn_ff)/(c_fbp_ff + c_fbn_ff)
let c_mismatch_pct = max(c_in_mismatch_pct, c_fb_mismatch_pct)
echo "c_inp_ff = $&c_inp_ff"
echo "c_inn_ff = $&c_inn_ff"
echo "c_fbp_ff = $&c_fbp_ff"
echo "c_fbn_ff = $&c_fbn_ff"
echo "c_in_mismatch_pct = $&c_in_mismatch_pct"
echo "c_fb_mismatch_pct = $&c_fb_mismatch_pct"
echo "c_mismatch_pct = $&c_mismatch_pct"
echo "gq_ns = $&gq_ns"
echo "idd_na = $&idd_na"
.endc
.end
