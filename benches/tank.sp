tank bench of the spiral
* -----------------------------------------------------------------------------
* tank.sp   Differential and single-ended SRF, Rp and L of the spiral
* -----------------------------------------------------------------------------

* balanced drive at the core's common mode
Vp     la    0     dc {vdd/2}  ac 0.5
Vn     lb    0     dc {vdd/2}  ac 0.5 180

* spiral
Xdut   la lb 0     spiral

.control

* balanced, LA against LB
ac dec 4000 10meg 20g
let idiff = (i(vn) - i(vp)) / 2
let zdiff = (v(la) - v(lb)) / idiff
let zim   = imag(zdiff)
let rpar  = 1 / real(1 / zdiff)
let lser  = zim / (2 * pi * frequency)
meas ac srf   when zim=0 fall=1
meas ac rp    find rpar at=433meg
meas ac lh    find lser at=433meg
let srf_mhz = srf / 1e6
let l_nh    = lh * 1e9
echo "srf_mhz = $&srf_mhz"
echo "rp_ohm = $&rp"
echo "l_nh = $&l_nh"

* LB grounded, LA driven
alter @vp[acmag] = 1
alter @vn[acmag] = 0
ac dec 4000 10meg 20g
let zsingle = v(la) / (0 - i(vp))
let zim_single = imag(zsingle)
meas ac srf_single when zim_single=0 fall=1
let srf_single_mhz = srf_single / 1e6
echo "srf_single_mhz = $&srf_single_mhz"
.endc
.end
