* ----------------------------------------------------------------------------------------------
* osc_fixture.spice: test-mode start of the channel for the osc benches
* ----------------------------------------------------------------------------------------------
* TEST rises at 1 ms with a 5 mV differential input step.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 pwl(0 0 1m 0 1.001m {vdd})
vinp ind_p 0 dc 0 ac 0.5 pwl(0 0 1m 0 1.001m 2.5m)
vinn ind_n 0 dc 0 ac -0.5 pwl(0 0 1m 0 1.001m -2.5m)

* deficit probe: a replica of MPP on copies of its gate-drain (P) and source (PPS) voltages.
* Device probes do not reach into an extracted amp_loop, so the replica's own drain current is
* read. In weak inversion the ripple over the mean does not depend on the replica's I0; the mean
* differs from MPP's by the two units' mismatch. A zero-volt source in the drain would add the
* replica's charging currents (ripple ratio 5 % high at tt).
erps rps 0 xdut.xamp.pps 0 1
erpg rpg 0 xdut.xamp.p 0 1
xrp rpg rpg rps vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
