* ----------------------------------------------------------------------------------------------
* bias_pins.spice: the bias cell at code 4 for the model's block benches
* ----------------------------------------------------------------------------------------------
* IREF = 10 nA x ptat from the rail, TEST low, pins from 0 / VDD through 1 kohm.
Vpt pt 0 {ptat}
VDDB vddb 0 {vdd}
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

* bench buffer of VCM (the pin drives only wells and gates)
Evcm vcmb 0 vcm 0 1
