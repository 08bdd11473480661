* ----------------------------------------------------------------------------------------------
* trim.sp: centre frequency at the best of eight codes
* ----------------------------------------------------------------------------------------------
* alterparam and reset keep the mismatch sample from code to code.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vinp ind_p 0 dc 0 ac 0.5
vinn ind_n 0 dc 0 ac -0.5
.control
save v(bpp) v(bpn)
let best_err = 1e9
let best_f0 = 0
let best_code = -1
echo "code f0_hz" > trim.dat
let k = 0
while k < 8
  alterparam code = $&k
  reset
  ac dec 100 100 10k
  let h = v(bpp) - v(bpn)
  meas ac gpk_db max vdb(h)
  let g3 = gpk_db - 3.0103
  meas ac f_lo when vdb(h)=g3 rise=1
  meas ac f_hi when vdb(h)=g3 fall=1
  let f0k = sqrt(f_lo * f_hi)
  echo "f0_code$&k = $&f0k"
  echo "$&k $&f0k" >> trim.dat
  let err = abs(f0k - 1000)
  if err < best_err
    let best_err = err
    let best_f0 = f0k
    let best_code = k
  end
  destroy all
  let k = k + 1
end
echo "f0_hz = $&best_f0"
echo "code = $&best_code"
.endc
.end
