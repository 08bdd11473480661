* ----------------------------------------------------------------------------------------------
* tone.sp: two-tone selectivity, 1 kHz against 4 kHz
* ----------------------------------------------------------------------------------------------
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
bind ind_p 0 v = 0.01 * sin(2*pi*1k*time) + 0.01 * sin(2*pi*4k*time)
bini ind_n 0 v = -0.01 * sin(2*pi*1k*time) - 0.01 * sin(2*pi*4k*time)
.control
save v(bpp) v(bpn) v(inp) v(inn)
echo "f_pass 1000" > params.txt
echo "f_stop 4000" >> params.txt
echo "t_start 4e-3" >> params.txt
tran 2u 14m 3.9m 2u
let vout = v(bpp) - v(bpn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat vin vout
.endc
.end
