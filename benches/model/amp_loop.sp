* ----------------------------------------------------------------------------------------------
* amp_loop.sp: the load that amp_loop puts on BP in normal mode
* ----------------------------------------------------------------------------------------------
* DQP/DQN sit on BP as through the crossbar; the detector inputs and the crossbar's pins are
* measured together. TEST low, so IAMP is off and VTQ = VBPT.
.include $ROOT/benches/model/bias_pins.spice
VDDD vddd 0 {vdd}

Vod vo 0 dc 0 ac 0
Eop outp vcmb vo 0 0.5
Eon outn vcmb vo 0 -0.5
VBP outp bp 0
VBN outn bn 0
VDP outp dp 0
VDN outn dn 0

XDUT vddd 0 test dp dn bp bn vcmb vcmb vbpt iamp vtq vcmb amp_loop

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"

alter Vod acmag=1
ac lin 1 1k 1k
let yi = i(VBP) - i(VBN) + i(VDP) - i(VDN)
let g_in = real(yi)
let c_in = imag(yi)/(2*pi*1000)
set gin_s = "$&g_in"
set cin_s = "$&c_in"

echo "idd_a = $idd_s"
echo "g_in_s = $gin_s"
echo "c_in_f = $cin_s"
.endc
.end
