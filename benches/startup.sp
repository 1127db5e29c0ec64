startup bench of the VCO core
* -----------------------------------------------------------------------------
* startup.sp   Negative conductance of the core against tank loss
* -----------------------------------------------------------------------------

* supplies and controls
Vdd     vdd    0     {vdd}
Iref    vdd    iref  10u
Ven     en     0     {vdd}
Vtune   vtune  0     0.3
Vb3     b3     0     0
Vb2     b2     0     0
Vb1     b1     0     0
Vb0     b0     0     0

* core with its tank and loads, driven by a balanced current
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
Xtank   la lb 0                                 spiral_pi
Cla     la     0     50f
Clb     lb     0     50f
Idrive  lb     la    dc 0  ac 1

* spiral, bank and varactor alone, driven balanced at the core's common mode
Vsa     sa     0     dc 0.6  ac 0.5
Vsb     sb     0     dc 0.6  ac 0.5 180
Xspiral sa sb 0                                 spiral_pi
Vka     ka     0     dc 0.6  ac 0.5
Vkb     kb     0     dc 0.6  ac 0.5 180
Xbank   ka kb b3 b2 b1 b0 vdd 0                 vco_bank
Vva     va     0     dc 0.6  ac 0.5
Vvb     vb     0     dc 0.6  ac 0.5 180
Xvar    va vb vtune vdd 0                       vco_varactor

.control
save la lb vdd vsa#branch vsb#branch vka#branch vkb#branch vva#branch vvb#branch

* results
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0
let ratio3 = vector(16) * 0
let ratio9 = vector(16) * 0

* common mode of the core
op
set opplot = $curplot
let vcm = v(la)
let vsup = v(vdd)
alter @vsa[dc] = $&vcm
alter @vsb[dc] = $&vcm
alter @vka[dc] = $&vcm
alter @vkb[dc] = $&vcm
alter @vva[dc] = $&vcm
alter @vvb[dc] = $&vcm
setplot $results
let vcm = {$opplot}.vcm
let vsup = {$opplot}.vsup
destroy $opplot
echo "vcm_v = $&vcm"

* every code at both ends of VTUNE
let code = 0
while code < 16
  let level = floor(code / 8) * vsup
  alter @vb3[dc] = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  alter @vb2[dc] = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  alter @vb1[dc] = $&level
  let level = (code - 2 * floor(code / 2)) * vsup
  alter @vb0[dc] = $&level
  foreach end 3 9
    alter @vtune[dc] = 0.$end
    ac lin 501 250meg 750meg
    set acplot = $curplot

    * admittances I_LA / (V_LA - V_LB)
    let ytotal = 1 / (v(la) - v(lb))
    let gspiral = real((vsb#branch - vsa#branch) / 2)
    let gbank = real((vkb#branch - vka#branch) / 2)
    let gvar = real((vvb#branch - vva#branch) / 2)
    let b = imag(ytotal)
    let g = real(ytotal)
    let f = real(frequency)

    * resonance, where Im(Y) of the whole tank rises through zero
    * A resonance below the sweep is kept as 0 and one above it as 1e12.
    let n = floor(mean(b lt 0) * length(b) + 0.5)
    let fr = 0
    let ratio = 0
    if n eq length(b)
      let fr = 1e12
    end
    if (n > 0) & (n < length(b))
      let lo = n - 1
      let w = -b[lo] / (b[n] - b[lo])
      let fr = f[lo] + w * (f[n] - f[lo])
      let gtotal = g[lo] + w * (g[n] - g[lo])
      let gtank = gspiral[lo] + w * (gspiral[n] - gspiral[lo])
      let gtank = gtank + gbank[lo] + w * (gbank[n] - gbank[lo])
      let gtank = gtank + gvar[lo] + w * (gvar[n] - gvar[lo])
      let ratio = -(gtotal - gtank) / gtank

      * An Im(Y) that does not rise monotonically leaves a failing ratio.
      if b[lo] >= 0
        let ratio = 0
      end
    end
    setplot $results
    let fr{$end}[$&code] = {$acplot}.fr
    let ratio{$end}[$&code] = {$acplot}.ratio
    destroy $acplot
  end
  let code = code + 1
end

* codes whose band over VTUNE 0.3 V to 0.9 V reaches 424 MHz to 442 MHz
* The oscillation runs up to 3 % above the small-signal resonance, because
* the pairs' and varactor's capacitance falls over the swing, so the small-
* signal band is taken against 424 MHz / 1.03 to 442 MHz.
let used = 0
let lowest = 1e99
let code = 0
while code < 16
  let fa = fr3[code]
  let fb = fr9[code]
  let mhz = fa / 1e6
  echo "fr_v03_mhz_c{$&code} = $&mhz"
  let mhz = fb / 1e6
  echo "fr_v09_mhz_c{$&code} = $&mhz"
  let low = fa
  let top = fb
  if fb < fa
    let low = fb
    let top = fa
  end
  if (low <= 442e6) & (top >= 424e6 / 1.03)
    let used = used + 1
    let ra = ratio3[code]
    let rb = ratio9[code]
    echo "code_used = $&code"
    echo "ratio_v03_c{$&code} = $&ra"
    echo "ratio_v09_c{$&code} = $&rb"
    if ra < lowest
      let lowest = ra
    end
    if rb < lowest
      let lowest = rb
    end
  end
  let code = code + 1
end
echo "codes_used = $&used"

* no code in the window leaves a failing ratio
if used = 0
  echo "no code reaches 424 MHz to 442 MHz over VTUNE 0.3 V to 0.9 V"
  let lowest = 0
end
echo "gm_ratio = $&lowest"
.endc
.end
