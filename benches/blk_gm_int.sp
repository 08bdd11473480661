* ----------------------------------------------------------------------------------------------
* blk_gm_int.sp: one gm_int alone, loaded by its next stage
* ----------------------------------------------------------------------------------------------
* The outputs are held at VCM by bench sources. A bench servo on VCMFB (1 Gohm, 1 F) freezes
* the load gm_int for AC and noise.

Vpt pt 0 {ptat}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}

* ---- bias: the real bias cell, IREF = 10 nA x ptat from the rail, code 4 (TRIM2 high), TEST low,
* pins driven from 0 / VDD through 1 kohm ----
iref vddb iref {10n*ptat}
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 {vdd}
vts tss 0 0
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rts tss test 1k
xbias vddb 0 iref trim0 trim1 trim2 test vcm vbpt vbpc vbnc vbg iamp bias

* ---- bench buffer of VCM: the pin drives only wells and gates, so the bench draws nothing from it
Evcm vcmb 0 vcm 0 1

* ---- input drive: differential vd on the bulks, common mode at VCM (+ vci) ----
Vdm vd 0 dc 0 ac 0
Vci vci 0 dc 0 ac 0
Bip inps 0 v = v(vcmb) + v(vd)/2 + v(vci)
Bin inns 0 v = v(vcmb) - v(vd)/2 + v(vci)
VIP inps inp 0
VIN inns inn 0

* ---- device under test, on its own supply ----
XDUT vddd 0 inp inn doutp doutn vbpt vbpc vbg vbnc vcmfb gm_int
VSP doutp outp 0
VSN doutn outn 0
* outputs held at VCM (AC excitation for the node conductance)
VOP outp vcmb dc 0 ac 0
VON outn vcmb dc 0 ac 0
* next stage: the input wells of a second gm_int (G2 reads this node straight)
XLD vddb 0 outp outn lop lon vbpt vbpc vbg vbnc vcmfb gm_int
VLOP lop vcmb 0
VLON lon vcmb 0

* ---- VCMFB servo: mean DUT output current to zero ----
Bcm vcmft 0 v = 0.5 + 1e9*(i(VSP)+i(VSN))
Rcm vcmft vcmfb 1G
Ccm vcmfb 0 1

* differential output current as a voltage for .noise (1 V per uA), noiseless
Bno nout 0 v = 1e6*(i(VSP)-i(VSN))

.control
set num_threads=1
op
let ut = 8.617333e-5*300.15*v(pt)
let vddv = v(vddd)
let idd = -i(VDDD)
let vsd_in = v(xdut.cs) - max(v(outp), v(outn))
let vt = vector(6)
let vt[0] = v(xdut.t1)
let vt[1] = v(xdut.t2)
let vt[2] = v(xdut.t3)
let vt[3] = v(xdut.t4)
let vt[4] = v(xdut.t5)
let vt[5] = v(xdut.t6)
let vsd_tail = vddv - maximum(vt)
let vl = vector(6)
let vl[0] = v(xdut.lp1)
let vl[1] = v(xdut.lp2)
let vl[2] = v(xdut.lp3)
let vl[3] = v(xdut.ln1)
let vl[4] = v(xdut.ln2)
let vl[5] = v(xdut.ln3)
let vds_load = minimum(vl)
let vsd_casc = minimum(vt) - v(xdut.cs)
let vds_lcasc = v(outp) - maximum(vl)
let iout_cm = i(VSP)+i(VSN)
echo "op: vdd $&vddv vcm $&v(vcm) vbg $&v(vbg) vbpt $&v(vbpt) vbpc $&v(vbpc) vbnc $&v(vbnc) vcmfb $&v(vcmfb)"
echo "op: cs $&v(xdut.cs) t1 $&v(xdut.t1) lp1 $&v(xdut.lp1) idd $&idd iout_cm $&iout_cm iin $&i(VIP)"
echo "op: vsd_casc $&vsd_casc vds_lcasc $&vds_lcasc"
set idd_s = "$&idd"
set vsd_in_s = "$&vsd_in"
set vsd_tail_s = "$&vsd_tail"
set vds_load_s = "$&vds_load"
set vsd_casc_s = "$&vsd_casc"
set ut_s = "$&ut"

* ---- large signal: differential sweep on the bulks ----
dc Vdm -0.305 0.305 0.01
let vdv = v(vd)
let idf = i(VSP)-i(VSN)
let n = length(vdv)
let h = (n-1)/2
let g = (idf[h] - idf[h-1])/(vdv[h] - vdv[h-1])
let isat = (idf[n-1] - idf[0])/2
* departure from linear on the positive side: |i/(G v) - 1| reaches 1%
let dev = abs(idf/(g*vdv) - 1)
let lin = -1
let k = h
while k < n
  if dev[k] >= 0.01
    let lin = vdv[k]
    break
  end
  let k = k + 1
end
* pair's fit i = I tanh(v / V_L), G = I / V_L, through the origin slope and the sweep ends
let i1 = isat
let v1 = vdv[n-1]
let itf = i1
let k = 0
while k < 30
  let itf = i1/tanh(v1*g/itf)
  let k = k + 1
end
let vl_fit = itf/g
set i300_s = "$&i1"
let isat = itf
set g_s = "$&g"
set isat_s = "$&isat"
set lin_s = "$&lin"
set vl_s = "$&vl_fit"

* ---- small signal: node and input conductances at 10 Hz (VCMFB frozen) ----
alter VOP acmag=0.5
alter VON acmag=-0.5
ac lin 1 10 10
let gnd = real(i(VSP))/0.5
let gnd = -gnd
set gnd_s = "$&gnd"
alter VOP acmag=1
alter VON acmag=1
ac lin 1 10 10
let gnc = -real(i(VSP))
set gnc_s = "$&gnc"
alter VOP acmag=0
alter VON acmag=0
alter Vdm acmag=1
ac lin 1 10 10
let gac = real(i(VSP)-i(VSN))
let gin_d = real(i(VIP))/0.5
set gac_s = "$&gac"
set gind_s = "$&gin_d"
alter Vdm acmag=0
alter Vci acmag=1
ac lin 1 10 10
let gin_c = real(i(VIP))
set ginc_s = "$&gin_c"
alter Vci acmag=0

* ---- noise, input-referred to the differential bulk drive ----
noise v(nout) Vdm dec 10 10 10k
setplot previous
let fr = real(frequency)
let frequency = fr
let vn = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat frequency vn
let vn1k = -1
let vn100 = -1
let k = 0
while k < length(fr)
  if abs(fr[k]/1000 - 1) < 0.01
    let vn1k = inoise_spectrum[k]
  end
  if abs(fr[k]/100 - 1) < 0.01
    let vn100 = inoise_spectrum[k]
  end
  let k = k + 1
end

let g_ns = $g_s*1e9
let lin_mv = $lin_s*1e3
let i_sat_na = $isat_s*1e9
let v_l_mv = $vl_s*1e3
let kb = $g_s*2*$ut_s/$idd_s
let g_node_ns = $gnd_s*1e9
let g_node_cm_ns = $gnc_s*1e9
let g_in_ns = $gind_s*1e9
let g_in_cm_ns = $ginc_s*1e9
let g_ac_ns = $gac_s*1e9
let vn_nv_rthz = vn1k*1e9
let vn100_nv_rthz = vn100*1e9
let idd_na = $idd_s*1e9
let vsd_in_v = $vsd_in_s
let vsd_tail_v = $vsd_tail_s
let vds_load_v = $vds_load_s
let vsd_tcasc_v = $vsd_casc_s
echo "g_ns = $&g_ns"
echo "g_ac_ns = $&g_ac_ns"
echo "kb = $&kb"
echo "lin_mv = $&lin_mv"
echo "v_l_mv = $&v_l_mv"
echo "i_sat_na = $&i_sat_na"
let i300_na = $i300_s*1e9
echo "i300_na = $&i300_na"
echo "g_node_ns = $&g_node_ns"
echo "g_node_cm_ns = $&g_node_cm_ns"
echo "g_in_ns = $&g_in_ns"
echo "g_in_cm_ns = $&g_in_cm_ns"
if vn1k > 0
  echo "vn_nv_rthz = $&vn_nv_rthz"
else
  echo "error: noise point missing, vn_nv_rthz not measured"
end
if vn100 > 0
  echo "vn100_nv_rthz = $&vn100_nv_rthz"
else
  echo "error: noise point missing, vn100_nv_rthz not measured"
end
echo "idd_na = $&idd_na"
echo "vsd_in_v = $&vsd_in_v"
echo "vsd_tail_v = $&vsd_tail_v"
echo "vds_load_v = $&vds_load_v"
echo "vsd_tcasc_v = $&vsd_tcasc_v"
.endc
.end
