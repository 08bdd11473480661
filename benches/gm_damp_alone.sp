* ------------------------------------------------------------------------------------------
* gm_damp_alone.sp: gm_damp alone, GQ at the common mode
* ------------------------------------------------------------------------------------------
* The bias lines come from the real bias cell (schematic) at code 4, and VTQ is VBPT as
* amp_loop sets it in normal mode.
.include $ROOT/benches/model/bias_pins.spice

VDDD vddd 0 {vdd}

* ---- inputs: differential vd on INP/INN, FB inputs held at VCM ----
Vdm vd 0 dc 0
Eip inp vcmb vd 0 0.5
Ein inn vcmb vd 0 -0.5
Efp fbp 0 vcmb 0 1
Efn fbn 0 vcmb 0 1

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

* ---- slope of the differential output current through vd = 0 ----
dc Vdm -0.001 0.001 0.001
let idf = i(VSP) - i(VSN)
let gq = (idf[2] - idf[0]) / 0.002
let gq_ns = gq*1e9
let idd_na = $idd_s*1e9
echo "gq_ns = $&gq_ns"
echo "idd_na = $&idd_na"
.endc
.end
