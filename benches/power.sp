* ----------------------------------------------------------------------------------------------
* power.sp: normal-mode supply power from a settled transient
* ----------------------------------------------------------------------------------------------
* IREF is drawn from VDD, so VDD current counts it once.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vinp ind_p 0 0
vinn ind_n 0 0
* bias share: a second bias cell alone, on its own supply source and reference
vddb vddb 0 {vdd}
irefb vddb irefb {10n*ptat}
riampb iampb 0 100meg
xbias_alone vddb 0 irefb trim0 trim1 trim2 0 vcmb vbptb vbpcb vbncb vbgb iampb bias
.control
save i(vdd) i(vddb) v(vdd)
tran 10u 20m
meas tran idd avg i(vdd) from=10m to=20m
meas tran iddb avg i(vddb) from=10m to=20m
meas tran vddm avg v(vdd) from=10m to=20m
let p = -idd * vddm * 1e9
let pb = -iddb * vddm * 1e9
let i_na = -idd * 1e9
echo "p_nw = $&p"
echo "idd_na = $&i_na"
echo "p_bias_nw = $&pb"
.endc
.end
