* ----------------------------------------------------------------------------------------------
* gm_int.sp: gm_int characterised for the channel model
* ----------------------------------------------------------------------------------------------
* The outputs are driven around VCM by bench sources and the input wells around VCM, so the
* sweep holds the output current against both voltages. A bench servo (1 Gohm, 1 F) on VCMFB
* zeroes the mean output current at DC and freezes the loads for AC and noise.
.include $ROOT/benches/model/bias_pins.spice
VDDD vddd 0 {vdd}

* input drive on the bulks
Vdm vd 0 dc 0 ac 0
Eip inps vcmb vd 0 0.5
Ein inns vcmb vd 0 -0.5
VIP inps inp 0
VIN inns inn 0

* device under test
XDUT vddd 0 inp inn doutp doutn vbpt vbpc vbg vbnc vcmfb gm_int
VSP doutp outp 0
VSN doutn outn 0

* output drive
Vod vo 0 dc 0 ac 0
Eop outp vcmb vo 0 0.5
Eon outn vcmb vo 0 -0.5

* next stage: the input wells of a second gm_int
XLD vddb 0 outp outn lop lon vbpt vbpc vbg vbnc vcml gm_int
VLOP lop vcmb 0
VLON lon vcmb 0
Vcml vcml 0 0.6

* VCMFB servo
Vcm0 vcm0 0 0.5
Hcmp vcmft vcmh VSP 1e9
Hcmn vcmh vcm0 VSN 1e9
Rcm vcmft vcmfb 1G
Ccm vcmfb 0 1

* differential output current as a voltage for .noise (1 V per uA), noiseless
Bno nout 0 v = 1e6*(i(VSP)-i(VSN))

.control
set num_threads=1
op
let idd = -i(VDDD)
set idd_s = "$&idd"
echo "op: vdd $&v(vddd) vcm $&v(vcm) vbg $&v(vbg) cs $&v(xdut.cs) vcmfb $&v(vcmfb) idd $&idd"

* large signal: output current and input current against input and output
dc Vdm -0.48 0.48 0.01 Vod -0.48 0.48 0.04
let vin = v(vd)
let vout = v(vo)
let iout = i(VSP) - i(VSN)
let iin = i(VIP) - i(VIN)
set wr_singlescale
set wr_vecnames
wrdata iv.dat vin vout iout iin

* small signal at 1 kHz: output and input admittance
alter Vod acmag=1
ac lin 1 1k 1k
let yo = -(i(VSP) - i(VSN))
let g_out = real(yo)
let c_out = imag(yo)/(2*pi*1000)
set gout_s = "$&g_out"
set cout_s = "$&c_out"
alter Vod acmag=0
alter Vdm acmag=1
ac lin 1 1k 1k
let yi = i(VIP) - i(VIN)
let c_in = imag(yi)/(2*pi*1000)
set cin_s = "$&c_in"
alter Vdm acmag=0

* noise, input-referred to the differential bulk drive
noise v(nout) Vdm dec 10 10 100k
setplot previous
let frequency = real(frequency)
let vn = inoise_spectrum
wrdata noise.dat frequency vn

echo "idd_a = $idd_s"
echo "g_out_s = $gout_s"
echo "c_out_f = $cout_s"
echo "c_in_f = $cin_s"
.endc
.end
