amplitude bench of the VCO core
* -----------------------------------------------------------------------------
* amplitude.sp   Differential swing and supply current while oscillating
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

* core with its tank and loads
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
Xtank   la lb 0                                 spiral_pi
Cla     la     0     50f
Clb     lb     0     50f

* A balanced AC drive finds the resonance. In the transient the same source
* gives a differential kick of 0.29 pC, about 0.2 V across the tank.
Idrive  lb     la    dc 0  ac 1  pulse(0 1m 50p 10p 10p 280p 1)

.control
save la lb vdd vdd#branch

* results
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0
let frmid = 0

op
set opplot = $curplot
let vsup = v(vdd)
setplot $results
let vsup = {$opplot}.vsup
destroy $opplot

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
* The oscillation runs up to 3 % above the small-signal resonance, because
* the pairs' and varactor's capacitance falls over the swing, so the small-
* signal band is taken against 424 MHz / 1.03 to 442 MHz.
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
  end
  let code = code + 1
end
echo "codes_used = $&count"
if count eq 0
  echo "no code reaches 424 MHz to 442 MHz over VTUNE 0.3 V to 0.9 V"
  echo "swing_mvpp = 0"
end

* lowest, middle and highest code used, each once
let chosen = vector(3) * 0
let chosen[0] = used[0]
let chosen[1] = used[floor((count - 1) / 2)]
let chosen[2] = used[count - 1]
let pick = 0
while (pick < 3) & (count > 0)
  let code = chosen[pick]
  let repeat = 0
  if pick > 0
    let repeat = chosen[pick] eq chosen[pick - 1]
  end
  if repeat eq 0
    set codename = "$&code"
    let level = floor(code / 8) * vsup
    alter @vb3[dc] = $&level
    let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
    alter @vb2[dc] = $&level
    let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
    alter @vb1[dc] = $&level
    let level = (code - 2 * floor(code / 2)) * vsup
    alter @vb0[dc] = $&level
    alter @vtune[dc] = 0.6

    * resonance at VTUNE 0.6 V sets the period
    ac lin 501 250meg 750meg
    set acplot = $curplot
    let b = imag(1 / (v(la) - v(lb)))
    let f = real(frequency)
    let n = floor(mean(b lt 0) * length(b) + 0.5)
    let lo = n - 1
    let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])
    setplot $results
    let frmid = {$acplot}.fr
    destroy $acplot
    let period = 1 / frmid
    let tstep = period / 100
    let tstop = 50 * period

    * 50 cycles from the kick, measured over whole cycles near the end
    tran $&tstep $&tstop
    set tranplot = $curplot
    let vd = v(la) - v(lb)
    meas tran tlast when vd=0 rise=last
    let tfrom = tlast - 20.5 * {$results}.period
    meas tran tfirst when vd=0 rise=1 td=$&tfrom
    meas tran vmax max vd from=tfirst to=tlast
    meas tran vmin min vd from=tfirst to=tlast
    meas tran isupply avg vdd#branch from=tfirst to=tlast
    meas tran tnext when vd=0 rise=2 td=$&tfrom
    let swing = (vmax - vmin) * 1000
    let current = -isupply * 1000
    let fosc = 1 / (tnext - tfirst) / 1e6
    let frmhz = {$results}.frmid / 1e6
    echo "code_measured = $codename"
    echo "fr_mhz_c{$codename} = $&frmhz"
    echo "fosc_mhz_c{$codename} = $&fosc"
    echo "swing_mvpp = $&swing"
    echo "core_ma = $&current"
    setplot $results
    destroy $tranplot
  end
  let pick = pick + 1
end
.endc
.end
