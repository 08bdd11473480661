* ---------------------------------------------------------------------------------------------
* bias_alone.sp: bias cell alone, trim steps and tail supply rejection
* ---------------------------------------------------------------------------------------------
.param b0=0 b1=0 b2=1

* supply with the AC source, IREF from it
vddb vddb 0 dc {vdd} ac 1
iref vddb iref {10n*ptat}

* pins: 0/VDD through 1 kohm, code 4
vtr0 tr0s 0 dc {vdd*b0}
vtr1 tr1s 0 dc {vdd*b1}
vtr2 tr2s 0 dc {vdd*b2}
vtst tsts 0 dc 0
rtr0 tr0s tr0 1k
rtr1 tr1s tr1 1k
rtr2 tr2s tr2 1k
rtst tsts tst 1k
xb vddb 0 iref tr0 tr1 tr2 tst vcm vbpt vbpc vbnc vbg iamp bias
vamp iamp 0 1.0

* the kit's mismatch switch, read by the control block
vmm mmflag 0 dc {MC_MM_SWITCH}
rmm mmflag 0 1meg

* one tail unit and its cascode on the cell's own supply, drain held 0.2 V above VCM
xt1 ts1 vbpt vddb vddb sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc1 srep vbpc ts1 vddb sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vmt srep sdrv 0
esrc sdrv ofs vcm 0 1
vofs ofs 0 0.2

.control
set num_threads=1
op
set vdd_s = "$&v(vddb)"
destroy all
let vdd_v = $vdd_s

* ---- every code: bit 0 outside, bits 1 and 2 swept ------------------------------------------
let itail = vector(8)
let b = 0
while b < 2
  let lv0 = vdd_v * b
  alter vtr0 dc = $&lv0
  dc vtr1 0 $&vdd_v $&vdd_v vtr2 0 $&vdd_v $&vdd_v
  let j = 0
  while j < 4
    let k = b + 2 * j
    let itail[k] = abs(i(vmt)[j])
    let j = j + 1
  end
  destroy all
  let b = b + 1
end
let ratio = vector(7)
let k = 0
while k < 7
  let ratio[k] = itail[k+1] / itail[k]
  let k = k + 1
end
let itail_na = itail[4] * 1e9
let step_max_pct = (maximum(ratio) - 1) * 100
let step_min_pct = (minimum(ratio) - 1) * 100
echo "itail_na = $&itail_na"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"

* ---- code 4: the tail current's supply rejection at 1 kHz --------------------------------
alter vtr0 dc = 0
alter vtr1 dc = 0
alter vtr2 dc = $&vdd_v
op
let idc = abs(i(vmt))
set idc_s = "$&idc"
ac lin 1 1k 1k
let idc = $idc_s
let itail_psr_pct_v = mag(i(vmt)) / idc * 100
echo "itail_psr_pct_v = $&itail_psr_pct_v"
.endc
.end
