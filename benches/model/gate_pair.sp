* ----------------------------------------------------------------------------------------------
* gate_pair.sp: gate-driven input pair characterised for the channel model
* ----------------------------------------------------------------------------------------------
* gm_int's devices with the input units driven at their gates and their wells on the common
* source, in gm_int's bench. A bench servo (1 Gohm, 1 F) on VCMFB zeroes the mean output current
* at DC and freezes the loads for AC and noise.
.include $ROOT/benches/model/bias_pins.spice
VDDD vddd 0 {vdd}

* gate-driven pair
.subckt gate_pair VDD VSS INP INN OUTP OUTN VBPT VBPC VBNC VCMFB
* tail: same six units and cascodes as gm_int
XMT1 T1 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC1 CS VBPC T1 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT2 T2 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC2 CS VBPC T2 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT3 T3 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC3 CS VBPC T3 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT4 T4 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC4 CS VBPC T4 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT5 T5 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC5 CS VBPC T5 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT6 T6 VBPT VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTC6 CS VBPC T6 VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* input units: same as gm_int, gates driven, wells on CS (source on the inner diffusions)
XMIA1 CS INN OUTP CS sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMIB1 CS INP OUTN CS sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMIB2 CS INP OUTN CS sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMIA2 CS INN OUTP CS sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* loads: same cascoded units as gm_int, three a side
XMLCP1 OUTP VBNC LP1 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP1 LP1 VCMFB MLP1M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP1B MLP1M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLCP2 OUTP VBNC LP2 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP2 LP2 VCMFB MLP2M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP2B MLP2M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLCP3 OUTP VBNC LP3 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP3 LP3 VCMFB MLP3M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLP3B MLP3M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLCN1 OUTN VBNC LN1 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN1 LN1 VCMFB MLN1M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN1B MLN1M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLCN2 OUTN VBNC LN2 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN2 LN2 VCMFB MLN2M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN2B MLN2M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLCN3 OUTN VBNC LN3 VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN3 LN3 VCMFB MLN3M VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMLN3B MLN3M VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends gate_pair

* input common mode
* The gates sit 0.1 V below VBPC. With its well on its source the input unit has no body bias, like
* the tail cascode, so their V_SG track over corners and the cascode keeps about 0.2 V of V_SD with
* the common source near gm_int's (VCM + 0.2 V). A fixed step below VCM would let the common
* source move 0.16 V over corners with the input V_SG (0.69 V at ff_hot, 0.86 V at ss_cold).
Vgo vgo 0 -0.1
Egc vgc vgo vbpc 0 1

* input drive on the gates
Vdm vd 0 dc 0 ac 0
Eip inps vgc vd 0 0.5
Ein inns vgc vd 0 -0.5
VIP inps inp 0
VIN inns inn 0

* device under test
XDUT vddd 0 inp inn doutp doutn vbpt vbpc vbnc vcmfb gate_pair
VSP doutp outp 0
VSN doutn outn 0

* output drive
Vod vo 0 dc 0 ac 0
Eop outp vcmb vo 0 0.5
Eon outn vcmb vo 0 -0.5

* next stage: the input wells of a gm_int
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

* operating point: tail unit and cascode V_SD, input unit V_SD
let vt = vector(6)
let vt[0] = v(xdut.t1)
let vt[1] = v(xdut.t2)
let vt[2] = v(xdut.t3)
let vt[3] = v(xdut.t4)
let vt[4] = v(xdut.t5)
let vt[5] = v(xdut.t6)
let vsd_tail = v(vddd) - maximum(vt)
let vsd_casc = minimum(vt) - v(xdut.cs)
let vsd_in = v(xdut.cs) - max(v(outp), v(outn))
let vsg_in = v(xdut.cs) - v(vgc)
let iout_cm = i(VSP) + i(VSN)
echo "op: vdd $&v(vddd) vcm $&v(vcm) vgc $&v(vgc) vbpt $&v(vbpt) vbpc $&v(vbpc) vbnc $&v(vbnc) vcmfb $&v(vcmfb)"
echo "op: cs $&v(xdut.cs) t1 $&v(xdut.t1) idd $&idd iout_cm $&iout_cm"
echo "op: vsd_tail $&vsd_tail vsd_casc $&vsd_casc vsd_in $&vsd_in vsg_in $&vsg_in"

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

* noise, input-referred to the differential gate drive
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
