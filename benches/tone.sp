* Golwen tone: the whole channel in transient, normal mode, with 1 kHz and 4 kHz at 20 mV peak
* differential each; select_db = gain at 1 kHz over gain at 4 kHz, from the last 10 ms (whole
* periods of both tones) after 4 ms of settling, by the post script.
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
