tuning AC scan of the VCO core
* -----------------------------------------------------------------------------
* tuning_ac.sp   Small-signal resonance at seven VTUNE points, every code used
* -----------------------------------------------------------------------------

* supplies and controls
Vdd     vdd    0     {vdd}
Iref    vdd    iref  10u
Ven     en     0     {vdd}
Vtune   vtune  0     0.6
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

.control
save la lb vdd
option noinit

* results
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0

op
set opplot = $curplot
let vsup = v(vdd)
setplot $results
let vsup = {$opplot}.vsup
destroy $opplot

* VTUNE at both rails and at five points from 0.3 V to 0.9 V
let points = vector(7)
let points[0] = 0
let points[1] = 0.3
let points[2] = 0.45
let points[3] = 0.6
let points[4] = 0.75
let points[5] = 0.9
let points[6] = vsup

* resonance of every code at both ends of VTUNE
* A resonance below the sweep is kept as 0 and one above it as 1e12.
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
    let b = imag(1 / (v(la) - v(lb)))
    let f = real(frequency)
    let n = floor(mean(b lt 0) * length(b) + 0.5)
    let fr = 0
    if n eq length(b)
      let fr = 1e12
    end
    if (n > 0) & (n < length(b))
      let lo = n - 1
      let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])
    end
    setplot $results
    let fr{$end}[$&code] = {$acplot}.fr
    destroy $acplot
  end
  let code = code + 1
end

* codes whose band over VTUNE 0.3 V to 0.9 V reaches 424 MHz to 442 MHz
* The window is the tuning bench's, shifted down by the oscillation's rise.
let used = vector(16) * 0
let count = 0
let code = 0
while code < 16
  let fa = fr3[code]
  let fb = fr9[code]
  let low = fa
  let top = fb
  if fb < fa
    let low = fb
    let top = fa
  end
  if (low <= 442e6) & (top >= 424e6 / 1.03)
    let used[$&count] = code
    let count = count + 1
    echo "code_used = $&code"
  end
  let code = code + 1
end
echo "codes_used = $&count"

* every code used at every point
* A resonance outside the sweep prints as 0, which no falling check passes.
let pick = 0
while pick < count
  let code = used[pick]
  set codename = "$&code"
  let level = floor(code / 8) * vsup
  alter @vb3[dc] = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  alter @vb2[dc] = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  alter @vb1[dc] = $&level
  let level = (code - 2 * floor(code / 2)) * vsup
  alter @vb0[dc] = $&level
  let point = 0
  while point < 7
    let volts = points[point]
    alter @vtune[dc] = $&volts
    let millivolts = floor(volts * 1000 + 0.5)
    set pointname = "$&millivolts"
    ac lin 501 250meg 750meg
    set acplot = $curplot
    let b = imag(1 / (v(la) - v(lb)))
    let f = real(frequency)
    let n = floor(mean(b lt 0) * length(b) + 0.5)
    let mhz = 0
    if (n > 0) & (n < length(b))
      let lo = n - 1
      let mhz = (f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])) / 1e6
    end
    setplot $results
    let mhz = {$acplot}.mhz
    destroy $acplot
    echo "fr_mhz_c{$codename}_v{$pointname} = $&mhz"
    let point = point + 1
  end
  let pick = pick + 1
end
.endc
.end
