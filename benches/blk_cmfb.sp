* ----------------------------------------------------------------------------------------------
* blk_cmfb.sp: cmfb on stand-in BP and LP nodes
* ----------------------------------------------------------------------------------------------
* Each CM loop is broken at its sense inputs (1 GH, 1 F). A copy of the BP cmfb, outside the loop,
* is the sense probe for noise, linear range and the clamp.
.param b0=0 b1=0 b2=1
* stand-in stacks as in gm_int: tail unit and cascode; two W=2 L=20 load units under a cascode
.subckt tstack out vbpt vbpc vdd
xt s vbpt vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc out vbpc s vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
.include $ROOT/benches/load_stack.spice
* supplies: the BP cmfb on its own rail (idd of one cmfb); everything ramps 0 -> vdd in 100 us
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vddc vddc 0 dc {vdd} pwl(0 0 100u {vdd})
iref vdd iref {10n*ptat}
vtr0 tr0s 0 dc {vdd*b0} pwl(0 0 100u 0 101u {vdd*b0})
vtr1 tr1s 0 dc {vdd*b1} pwl(0 0 100u 0 101u {vdd*b1})
vtr2 tr2s 0 dc {vdd*b2} pwl(0 0 100u 0 101u {vdd*b2})
vtst tsts 0 0
rtr0 tr0s tr0 1k
rtr1 tr1s tr1 1k
rtr2 tr2s tr2 1k
rtst tsts tst 1k
xb vdd 0 iref tr0 tr1 tr2 tst vcm vbpt vbpc vbnc vbg iamp bias
vamp iamp 0 1.0
* ---- BP node
xtbp1 bpp vbpt vbpc vdd tstack
xtbp2 bpp vbpt vbpc vdd tstack
xtbp3 bpp vbpt vbpc vdd tstack
xtbp4 bpp vbpt vbpc vdd tstack
xtbp5 bpp vbpt vbpc vdd tstack
xtbp6 bpp vbpt vbpc vdd tstack
xtbn1 bpn vbpt vbpc vdd tstack
xtbn2 bpn vbpt vbpc vdd tstack
xtbn3 bpn vbpt vbpc vdd tstack
xtbn4 bpn vbpt vbpc vdd tstack
xtbn5 bpn vbpt vbpc vdd tstack
xtbn6 bpn vbpt vbpc vdd tstack
xlbp1 bpp vcmbp vbnc 0 load_stack
xlbp2 bpp vcmbp vbnc 0 load_stack
xlbp3 bpp vcmbp vbnc 0 load_stack
xlbp4 bpp vlq vbnc 0 load_stack
xlbp5 bpp vlq vbnc 0 load_stack
xlbp6 bpp vlq vbnc 0 load_stack
xlbn1 bpn vcmbp vbnc 0 load_stack
xlbn2 bpn vcmbp vbnc 0 load_stack
xlbn3 bpn vcmbp vbnc 0 load_stack
xlbn4 bpn vlq vbnc 0 load_stack
xlbn5 bpn vlq vbnc 0 load_stack
xlbn6 bpn vlq vbnc 0 load_stack
* gm_damp's load bias: a tail stack into a load stack with its gate on its own drain (as in gm_damp)
xtrq vlq vbpt vbpc vdd tstack
xlrq vlq vlq vbnc 0 load_stack
xcbp bpp bpn 0 cint
clbp bpp 0 1p
clbn bpn 0 1p
* loop break at the sense inputs: DC through the inductors, AC common mode injected through 1 F.
* The integrator node is about 10 GOhm (g_node 0.08 nS), so the AC run sets 1e15 H: at 0.1 Hz
* that is 6e14 Ohm, and the break holds over the whole sweep (1 GH let T rise 20 dB/dec there)
lbp bpp bpps 1G
lbn bpn bpns 1G
cbp bpps vinj 1
cbn bpns vinj 1
vinj vinj 0 dc 0 ac 1
xcmbp vddc 0 bpps bpns vcm vbpt vbpc vbg vcmbp cmfb
* ---- LP node
xtlp1 lpp vbpt vbpc vdd tstack
xtlp2 lpp vbpt vbpc vdd tstack
xtlp3 lpp vbpt vbpc vdd tstack
xtln1 lpn vbpt vbpc vdd tstack
xtln2 lpn vbpt vbpc vdd tstack
xtln3 lpn vbpt vbpc vdd tstack
xllp1 lpp vcmlp vbnc 0 load_stack
xllp2 lpp vcmlp vbnc 0 load_stack
xllp3 lpp vcmlp vbnc 0 load_stack
xlln1 lpn vcmlp vbnc 0 load_stack
xlln2 lpn vcmlp vbnc 0 load_stack
xlln3 lpn vcmlp vbnc 0 load_stack
xclp lpp lpn 0 cint
llp lpp lpps 1G
lln lpn lpns 1G
clp lpps vinjl 1
cln lpns vinjl 1
vinjl vinjl 0 dc 0 ac 1
xcmlp vdd 0 lpps lpns vcm vbpt vbpc vbg vcmlp cmfb
* ---- sense probe: a copy of the BP cmfb alone, its inputs, bias lines and load drains held by
* sources that the control section sets to the operating point of the BP node (inputs at bpps,
* bpns) and of the bias cell: noiseless and outside the loop, so .noise and the CM ramp see the
* cmfb alone. Its VCMFB is loaded by the 6 load stacks that it drives on a BP node. Off (VBPT at VDD) until set.
vsw swc 0 dc 0 ac 1
vsnp snp swc dc 0
vsnn snn swc dc 0
vsvcm svcm 0 dc 0
vsvbpt svbpt 0 dc {vdd}
vsvbpc svbpc 0 dc 0
vsvbg svbg 0 dc 0
vsvbnc svbnc 0 dc 0
vsdp sdp 0 dc 0
vsdn sdn 0 dc 0
xsn vdd 0 snp snn svcm svbpt svbpc svbg vsn cmfb
xsnl1 sdp vsn svbnc 0 load_stack
xsnl2 sdp vsn svbnc 0 load_stack
xsnl3 sdp vsn svbnc 0 load_stack
xsnl7 sdn vsn svbnc 0 load_stack
xsnl8 sdn vsn svbnc 0 load_stack
xsnl9 sdn vsn svbnc 0 load_stack
* ---- probes: a cmfb with its inputs at VCM (bench buffer) plus a differential AC voltage,
* its VCMFB loaded by the 6 load-unit gates it drives: conductance added to a node, per side
ebuf vcmb 0 vcm 0 1
vgbp gbpp vcmb dc 0 ac 1
vgbn gbpn vcmb dc 0 ac -1
xgbp vdd 0 gbpp gbpn vcm vbpt vbpc vbg vgbp cmfb
xgbl1 gbd1 vgbp vbnc 0 load_stack
xgbl2 gbd1 vgbp vbnc 0 load_stack
xgbl3 gbd1 vgbp vbnc 0 load_stack
xgbl4 gbd1 vgbp vbnc 0 load_stack
xgbl5 gbd1 vgbp vbnc 0 load_stack
xgbl6 gbd1 vgbp vbnc 0 load_stack
egbd1 gbd1 0 vcm 0 1
vglp glpp vcmb dc 0 ac 1
vgln glpn vcmb dc 0 ac -1
xglp vdd 0 glpp glpn vcm vbpt vbpc vbg vglp cmfb
xgll1 gld1 vglp vbnc 0 load_stack
xgll2 gld1 vglp vbnc 0 load_stack
xgll3 gld1 vglp vbnc 0 load_stack
xgll4 gld1 vglp vbnc 0 load_stack
xgll5 gld1 vglp vbnc 0 load_stack
xgll6 gld1 vglp vbnc 0 load_stack
egld1 gld1 0 vcm 0 1
.control
set num_threads=1
save v(vdd) v(vcm) v(bpp) v(bpn) v(bpps) v(bpns) v(lpp) v(lpn) v(lpps) v(lpns) v(vcmbp) v(vcmlp) i(vddc) i(vgbp) i(vglp)
+ v(vsn) v(swc) v(vbpt) v(vbpc) v(vbg) v(vbnc) i(vsdp) i(vsdn) i(vsnp)
* ---- start-up transient: VDD ramp, every node from 0 V; the AC loop-break parts made
* transparent (a 1 F cap would pin the sense inputs at 0 V)
alter lbp = 1n
alter lbn = 1n
alter llp = 1n
alter lln = 1n
alter cbp = 1e-18
alter cbn = 1e-18
alter clp = 1e-18
alter cln = 1e-18
let settle_ms = -1
let cm_err_mv = -1
let cm_err_bp_mv = -1
let cm_err_lp_mv = -1
let idd_na = -1
tran 5u 20m 0 20u uic
let cmbp = (v(bpp)+v(bpn))/2 - v(vcm)
let cmlp = (v(lpp)+v(lpn))/2 - v(vcm)
let ecm = abs(cmbp) + abs(cmlp)
meas tran m_ebp avg cmbp from=18m to=20m
meas tran m_elp avg cmlp from=18m to=20m
meas tran m_idd avg i(vddc) from=18m to=20m
let cm_err_bp_mv = m_ebp*1e3
let cm_err_lp_mv = m_elp*1e3
let cm_err_mv = max(abs(cm_err_bp_mv), abs(cm_err_lp_mv))
let idd_na = -m_idd*1e9
* settled: both node CMs within 5 mV of their final values for good
let ebpf = cmbp - m_ebp
let elpf = cmlp - m_elp
let edev = abs(ebpf) + abs(elpf)
meas tran m_set when edev=0.005 fall=last
if m_set > 0
  let settle_ms = m_set*1e3
end
meas tran m_vmin min cmbp from=0.2m to=20m
echo "cm_err_bp_mv = $&cm_err_bp_mv"
echo "cm_err_lp_mv = $&cm_err_lp_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "idd_na = $&idd_na"
echo "settle_ms = $&settle_ms"
* ---- AC loop gain: operating point of the same circuit (closed at DC), loop broken for AC
* (1e15 H: see the break above)
alter lbp = 1e15
alter lbn = 1e15
alter llp = 1e15
alter lln = 1e15
alter cbp = 1
alter cbn = 1
alter clp = 1
alter cln = 1
let cm_gain_bp_db = -1
let cm_gain_lp_db = -1
let g_node_bp_ns = -1
let g_node_lp_ns = -1
op
let cm_err = ((v(bpp)+v(bpn))/2 - v(vcm))*1e3
echo "op_cm_bp_mv $&cm_err" > params.txt
let cm_err = ((v(lpp)+v(lpn))/2 - v(vcm))*1e3
echo "op_cm_lp_mv $&cm_err" >> params.txt
ac dec 20 0.1 1meg
* the margins come from the loop gains written here (python3 -m measure loop_cm), the node CMs
* at their operating point from params.txt
let tbp = -((v(bpp)+v(bpn))/2)/((v(bpps)+v(bpns))/2)
let tlp = -((v(lpp)+v(lpn))/2)/((v(lpps)+v(lpns))/2)
set wr_singlescale
set wr_vecnames
let tr = real(tbp)
let ti = imag(tbp)
wrdata loop_bp.dat tr ti
let tr = real(tlp)
let ti = imag(tlp)
wrdata loop_lp.dat tr ti
unset wr_singlescale
unset wr_vecnames
let tbpm = db(tbp)
let tlpm = db(tlp)
meas ac m_gb find tbpm at=1
meas ac m_gl find tlpm at=1
let cm_gain_bp_db = m_gb
let cm_gain_lp_db = m_gl
let gbp = real(-i(vgbp))
let glp = real(-i(vglp))
meas ac m_gnb find gbp at=1
meas ac m_gnl find glp at=1
let g_node_bp_ns = m_gnb*1e9
let g_node_lp_ns = m_gnl*1e9
let cm_gain_db = min(cm_gain_bp_db, cm_gain_lp_db)
let g_node_ns = max(g_node_bp_ns, g_node_lp_ns)
echo "cm_gain_bp_db = $&cm_gain_bp_db"
echo "cm_gain_lp_db = $&cm_gain_lp_db"
echo "cm_gain_db = $&cm_gain_db"
echo "g_node_bp_ns = $&g_node_bp_ns"
echo "g_node_lp_ns = $&g_node_lp_ns"
echo "g_node_ns = $&g_node_ns"
* ---- sense probe: its sources set to the operating point (the one the AC analysis used)
op
let sp = v(bpps)
let sn = v(bpns)
let scm = v(vcm)
let sbpt = v(vbpt)
let sbpc = v(vbpc)
let sbg = v(vbg)
let sbnc = v(vbnc)
alter vsnp dc = $&sp
alter vsnn dc = $&sn
alter vsdp dc = $&sp
alter vsdn dc = $&sn
alter vsvcm dc = $&scm
alter vsvbpt dc = $&sbpt
alter vsvbpc dc = $&sbpc
alter vsvbg dc = $&sbg
alter vsvbnc dc = $&sbnc
* ---- sense probe, noise: output at its VCMFB (the diode that carries the sense current),
* referred to vsw (both inputs at once); default solver
* Noise runs with every vector saved: a save list that names only nodes and branches leaves
* ngspice's noise analysis with no data. The list is restored for the ramp below.
delete all
save all
noise v(vsn) vsw lin 2 100 1k
* the spectra are in the plot before the integrated one that noise leaves current
setplot previous
let vn_nv_rthz = -1
let vn100_nv_rthz = -1
let fr = real(frequency)
if abs(fr[1] - 1k) < 1
  let vn_nv_rthz = inoise_spectrum[1]*1e9
  let vn100_nv_rthz = inoise_spectrum[0]*1e9
end
echo "vn_nv_rthz = $&vn_nv_rthz"
echo "vn100_nv_rthz = $&vn100_nv_rthz"
* ---- sense probe, large signal: its input CM ramped slowly with its loop open (a DC sweep of
* this bench needs gmin stepping at every point): -0.5 V to +0.5 V over 100 ms. The node loops
* closed again (loop-break parts transparent) so they hold still; supplies held at their DC
* values from t=0 so the run starts from the operating point. The ramp's lag at VCMFB (diode
* conductance on the load gates, about 60 us by estimate) shifts every point alike, about 0.6 mV.
delete all
save v(swc) v(xsn.scl) v(svcm) i(vsdp) i(vsdn) i(vsnp)
alter lbp = 1n
alter lbn = 1n
alter llp = 1n
alter lln = 1n
alter cbp = 1e-18
alter cbn = 1e-18
alter clp = 1e-18
alter cln = 1e-18
let vddv = @vdd[dc]
let tr0v = @vtr0[dc]
let tr1v = @vtr1[dc]
let tr2v = @vtr2[dc]
alter @vdd[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vddc[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vtr0[pwl] = [ 0 $&tr0v 1 $&tr0v ]
alter @vtr1[pwl] = [ 0 $&tr1v 1 $&tr1v ]
alter @vtr2[pwl] = [ 0 $&tr2v 1 $&tr2v ]
alter @vsw[pwl] = [ 0 -0.5 1m -0.5 101m 0.5 ]
tran 0.1m 101m 0 0.1m
let g_cm_ns = -1
let lin_mv = -1
let m_isp = 0
let m_ism = 0
let m_tp = 0
let m_tn = 0
* isn: the six load stacks' current over 12, the VCMFB diode's share; v(swc): input CM offset,
* 0 at t = 51 ms; iin: current into the probe's INP pin (sense well plus clamp)
let isn = -(i(vsdp) + i(vsdn))/12
let iin = i(vsnp)
let dvs = v(swc)
meas tran m_is0 find isn at=51m
meas tran m_isp find isn at=52m
meas tran m_ism find isn at=50m
* small-signal slope by a central difference over +-10 mV (tanh error under 0.1 %)
let gcm = (m_isp - m_ism)/20m
if gcm > 0
  let g_cm_ns = gcm*1e9
  * departure from linear, |di - g dv| = 0.1 g |dv|: the crossing nearest the point on each side
  let dlin = abs(isn - m_is0 - gcm*dvs) - 0.1*gcm*abs(dvs)
  meas tran m_tp when dlin=0 cross=1 from=52m
  meas tran m_tn when dlin=0 cross=last to=50m
  if m_tp > 52m
    if m_tn > 1m
      let lin_mv = min(m_tp - 51m, 51m - m_tn)*10*1e3
    end
  end
end
echo "g_cm_ns = $&g_cm_ns"
echo "lin_mv = $&lin_mv"

* ---- clamp at VCM: its well above the node keeps the drain junctions reversed; the pin
* current is the sense well's junction plus the clamp's subthreshold current
let vscl = v(xsn.scl) - v(svcm)
meas tran m_scl find vscl at=51m
meas tran m_iin0 find iin at=51m
let clamp_well_mv = m_scl*1e3
let i_in_vcm_pa = abs(m_iin0)*1e12
echo "clamp_well_mv = $&clamp_well_mv"
echo "i_in_vcm_pa = $&i_in_vcm_pa"
.endc
.end
