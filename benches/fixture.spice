* ----------------------------------------------------------------------------------------------
* fixture.spice: sources around the channel for every bench
* ----------------------------------------------------------------------------------------------
* IREF = 10 nA x ptat from the VDD rail. The input is driven through 10 kohm a side around VCM,
* taken from the VCM pin through a bench buffer; vicm moves its common mode.
.param code=4 vstart=1 tramp=100u vicm=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
vdd vdd 0 dc {vdd} pwl(0 {vdd*vstart} {tramp} {vdd})
iref vdd iref {10n*ptat}
etrim0 trim0_s 0 vdd 0 {b0}
etrim1 trim1_s 0 vdd 0 {b1}
etrim2 trim2_s 0 vdd 0 {b2}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtest test_s test 1k
* bench buffer of VCM (the pin drives only wells and gates; the bench draws nothing from it)
evcm vcm_buf 0 vcm 0 1
* vicm: the input common mode's offset from VCM (0 in every bench; the R7 sweep moves it)
vicm cm_in vcm_buf {vicm}
einp inp_s cm_in ind_p 0 1
einn inn_s cm_in ind_n 0 1
rinp inp_s inp 10k
rinn inn_s inn 10k
