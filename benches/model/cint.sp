* ----------------------------------------------------------------------------------------------
* cint.sp: one integrating capacitor pair, differential
* ----------------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vod vo 0 dc 0 ac 1
Ep p cm vo 0 0.5
En n cm vo 0 -0.5
VP p pp 0
VN n nn 0
XDUT pp nn 0 cint

.control
set num_threads=1
ac lin 1 1k 1k
let yi = i(VP) - i(VN)
let c = imag(yi)/(2*pi*1000)
set c_s = "$&c"
echo "c_f = $c_s"
.endc
.end
