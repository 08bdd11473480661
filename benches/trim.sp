* ----------------------------------------------------------------------------------------------
* trim.sp: centre frequency at the best of eight codes
* ----------------------------------------------------------------------------------------------
* alterparam and reset keep the mismatch sample from code to code. At a corner every code is run;
* a mismatch sample walks from code 4 towards 1 kHz and stops once f0 has crossed it, which finds
* the same best code because every code multiplies the tails by the same ratio (f0 rises with the
* code). vmm reads the kit's mismatch switch.
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 iref trim0 trim1 trim2 test inp inn bpp bpn vcm channel
cloadp bpp 0 1p
cloadn bpn 0 1p
vtest test_s 0 0
vinp ind_p 0 dc 0 ac 0.5
vinn ind_n 0 dc 0 ac -0.5
vmm mmflag 0 dc {MC_MM_SWITCH}
rmm mmflag 0 1meg
.control
save v(bpp) v(bpn)
set failed = 0
let best_err = 1e9
let best_f0 = 0
let best_code = -1
let walk = @vmm[dc]
let k = 0
let step = 1
let crossed = 0
if walk > 0.5
  let k = 4
  let step = 0
end
echo "code f0_hz" > trim.dat
while k >= 0 & k < 8
  alterparam code = $&k
  reset
  ac dec 100 100 10k
  let h = v(bpp) - v(bpn)
  meas ac gpk_db max vdb(h)
  let g3 = gpk_db - 3.0103
* a failed meas leaves no vector: the -1 guards mark the code as unmeasured
  let f_lo = -1
  let f_hi = -1
  meas ac f_lo when vdb(h)=g3 rise=1
  meas ac f_hi when vdb(h)=g3 fall=1
  if f_lo < 0 | f_hi < 0
    echo "error: code $&k has no -3 dB band inside 100 Hz to 10 kHz"
    set failed = 1
    let f_lo = 1
    let f_hi = 1
  end
  let f0k = sqrt(f_lo * f_hi)
  echo "f0_code$&k = $&f0k"
  echo "$&k $&f0k" >> trim.dat
  let err = abs(f0k - 1000)
  if err < best_err
    let best_err = err
    let best_f0 = f0k
    let best_code = k
  end
  if walk > 0.5
    if step = 0
      let step = 1
      if f0k > 1000
        let step = -1
      end
    else
      if (step > 0 & f0k >= 1000) | (step < 0 & f0k <= 1000)
        let crossed = 1
      end
    end
  end
  destroy all
  if crossed > 0.5
    break
  end
  let k = k + step
end
if $failed > 0
  echo "error: a code went unmeasured, so no best code is given"
else
  echo "f0_hz = $&best_f0"
  echo "code = $&best_code"
end
.endc
.end
