* ============================================================================
* cint_alone.sp: cint capacitance and P-N balance at 1 kHz
* ============================================================================

* ---- differential drive, +-0.5 V about half the supply ----------------------------------
vpd    pd   0    dc {vdd/2} ac 0.5
vnd    nd   0    dc {vdd/2} ac 0.5 180
vspd   pd   p1   0
vsnd   nd   n1   0
x1     p1   n1   0    cint

* ---- P driven, N at AC ground -------------------------------------------------
vpp    pp   0    dc {vdd/2} ac 1
vnp    np   0    dc {vdd/2}
vspp   pp   p2   0
x2     p2   np   0    cint

* ---- N driven, P at AC ground -------------------------------------------------
vpn    pn   0    dc {vdd/2}
vnn    nn   0    dc {vdd/2} ac 1
vsnn   nn   n3   0
x3     pn   n3   0    cint

.control
set num_threads=1
ac lin 1 1k 1k

* Capacitance is the sensed current's imaginary part over omega times the drive.
let w = 2*pi*1e3
let c_diff_pf = 1e12*imag(i(vspd) - i(vsnd))/2/w
let c_p_pf = 1e12*imag(i(vspp))/w
let c_n_pf = 1e12*imag(i(vsnn))/w
let mismatch_pct = 100*abs(c_p_pf - c_n_pf)/((c_p_pf + c_n_pf)/2)
echo "c_diff_pf = $&c_diff_pf"
echo "c_p_pf = $&c_p_pf"
echo "c_n_pf = $&c_n_pf"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
