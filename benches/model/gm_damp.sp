* ----------------------------------------------------------------------------------------------
* gm_damp.sp: gm_damp characterised for the channel model
* ----------------------------------------------------------------------------------------------
* FBP/FBN and the outputs are one node, BP, as through the crossbar in normal mode. The sweep
* holds the current into BP against vin - vbp (vd) and vbp (vo); VTQ = VBPT.
.include $ROOT/benches/model/bias_pins.spice
VDDD vddd 0 {vdd}

* drives: BP around VCM, the input at BP + vd
Vdm vd 0 dc 0 ac 0
Vod vo 0 dc 0 ac 0
Eip1 inp ipm vd 0 0.5
Eip2 ipm vcmb vo 0 0.5
Ein1 inn inm vd 0 -0.5
Ein2 inm vcmb vo 0 -0.5
Eop outp vcmb vo 0 0.5
Eon outn vcmb vo 0 -0.5
VFP outp fbp 0
VFN outn fbn 0

* device under test
XDUT vddd 0 inp inn fbp fbn doutp doutn vbpt vbpc vbg vbnc gm_damp
VSP doutp outp 0
VSN doutn outn 0

* next stage: the input wells of a gm_int
XLD vddb 0 outp outn lop lon vbpt vbpc vbg vbnc vcml gm_int
VLOP lop vcmb 0
VLON lon vcmb 0
Vcml vcml 0 0.6

* differential output current as a voltage for .noise (1 V per uA), noiseless
Bno nout 0 v = 1e6*(i(VSP)-i(VSN))

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"
let iocm = i(VSP) + i(VSN)
set iocm_s = "$&iocm"

* large signal: current into BP and the FB wells' current
dc Vdm -0.48 0.48 0.01 Vod -0.48 0.48 0.04
let vin = v(vd)
let vout = v(vo)
let iout = i(VSP) - i(VSN)
let iin = i(VFP) - i(VFN)
set wr_singlescale
set wr_vecnames
wrdata iv.dat vin vout iout iin

* small signal at 1 kHz: BP moves with the input held (vd = -vo)
alter Vod acmag=1
alter Vdm acmag=-1
ac lin 1 1k 1k
let yo = -(i(VSP) - i(VSN)) + (i(VFP) - i(VFN))
let c_out = imag(yo)/(2*pi*1000)
set cout_s = "$&c_out"
alter Vod acmag=0
alter Vdm acmag=0

* noise, input-referred to the differential input drive
alter Vdm acmag=1
noise v(nout) Vdm dec 10 10 100k
setplot previous
let frequency = real(frequency)
let vn = inoise_spectrum
wrdata noise.dat frequency vn

echo "idd_a = $idd_s"
echo "iout_cm_a = $iocm_s"
echo "c_out_f = $cout_s"
.endc
.end
