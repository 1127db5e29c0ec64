noise bench of the VCO core
* -----------------------------------------------------------------------------
* noise.sp   Phase noise from period jitter under sized trnoise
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

* A balanced AC drive finds the resonance and is the input of .noise. In the
* transient the same source gives a differential kick of 0.29 pC, about 0.2 V
* across the tank.
Idrive  lb     la    dc 0  ac 1  pulse(0 1m 50p 10p 10p 280p 1)

* noise of the core's devices and of the spiral's loss, sized below
Idevice lb     la    dc 0  trnoise(0 1n 0 0)
Ispiral lb     la    dc 0  trnoise(0 1n 0 0)

.control

* results
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0
let settle = 50
let counted = 1000
let offset = 600e3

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

* no code in the window leaves a failing figure
if count eq 0
  echo "no code reaches 424 MHz to 442 MHz over VTUNE 0.3 V to 0.9 V"
  echo "pn_600k_dbc = 0"
end

* middle code used, at VTUNE 0.6 V
if count > 0
  let code = used[floor((count - 1) / 2)]
  echo "code_measured = $&code"
  let level = floor(code / 8) * vsup
  alter @vb3[dc] = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  alter @vb2[dc] = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  alter @vb1[dc] = $&level
  let level = (code - 2 * floor(code / 2)) * vsup
  alter @vb0[dc] = $&level
  alter @vtune[dc] = 0.6

  * resonance and tank capacitance; dB/domega is twice the capacitance there
  ac lin 501 250meg 750meg
  set acplot = $curplot
  let b = imag(1 / (v(la) - v(lb)))
  let f = real(frequency)
  let n = floor(mean(b lt 0) * length(b) + 0.5)
  let lo = n - 1
  let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])
  let ceff = (b[n] - b[lo]) / (2 * pi * (f[n] - f[lo])) / 2
  setplot $results
  let fr = {$acplot}.fr
  let ceff = {$acplot}.ceff
  destroy $acplot
  let fr2 = fr * 1.01

  * A small-signal analysis cannot oscillate, so .noise sees the static core
  * at its own bias. Its input-referred density is the noise current across
  * LA-LB, which does not depend on what else stands across the tank.

  * devices alone at the resonance, at 100 kHz and at 1 MHz
  alter @r.xtank.r1[noisy] = 0
  alter @r.xtank.r2[noisy] = 0
  noise v(la, lb) idrive lin 3 $&fr $&fr2
  setplot previous
  set noiseplot = $curplot
  let density = inoise_spectrum[0]^2
  setplot $results
  let sdevice = {$noiseplot}.density
  noise v(la, lb) idrive dec 10 100k 1meg
  setplot previous
  set noiseplot = $curplot
  let last = length(frequency) - 1
  let f1 = frequency[0]
  let f2 = frequency[last]
  let s1 = inoise_spectrum[0]^2
  let s2 = inoise_spectrum[last]^2
  setplot $results
  let f1 = {$noiseplot}.f1
  let f2 = {$noiseplot}.f2
  let s100k = {$noiseplot}.s1
  let s1 = {$noiseplot}.s1 - sdevice
  let s2 = {$noiseplot}.s2 - sdevice

  * spiral's share at the resonance
  alter @r.xtank.r1[noisy] = 1
  alter @r.xtank.r2[noisy] = 1
  noise v(la, lb) idrive lin 3 $&fr $&fr2
  setplot previous
  set noiseplot = $curplot
  let density = inoise_spectrum[0]^2
  setplot $results
  let sspiral = {$noiseplot}.density - sdevice

  * trnoise amplitudes
  * A trnoise source of rms NA sampled every NT has the one-sided white density
  * 2 NA^2 NT, and its 1/f^alpha part of amplitude NAMP has 2 NAMP^2 NT
  * (2 pi f NT)^-alpha. The 1/f part is fitted to the excess over the white
  * density at f1 and f2, and left out where there is none.
  let nt = 1 / fr / 20
  let alpha = 0
  let namp = 0
  if (s1 > 0) & (s2 > 0)
    let alpha = log10(s1 / s2) / log10(f2 / f1)
  end
  if (alpha > 0) & (alpha <= 2)
    let namp = sqrt(s1 * (2 * pi * f1 * nt)^alpha / (2 * nt))
  end
  if namp eq 0
    let alpha = 0
  end
  let na = sqrt(sdevice / (2 * nt))
  let nsp = sqrt(sspiral / (2 * nt))
  alter @idevice[trnoise] = [ $&na $&nt $&alpha $&namp ]
  alter @ispiral[trnoise] = [ $&nsp $&nt 0 0 ]

  let value = fr / 1e6
  echo "fr_mhz = $&value"
  let value = ceff * 1e12
  echo "ceff_pf = $&value"
  let value = sqrt(sdevice) * 1e12
  echo "in_device_pa = $&value"
  let value = sqrt(s100k) * 1e12
  echo "in_device_100k_pa = $&value"
  echo "flicker_alpha = $&alpha"
  let value = sqrt(sspiral) * 1e12
  echo "in_spiral_pa = $&value"
  let value = nt * 1e12
  echo "noise_step_ps = $&value"

  * settle and counted cycles from the kick, with room for a faster oscillation
  let period = 1 / fr
  let tstep = period / 100
  let tstop = (settle + counted + 30) * period
  save la lb
  tran $&tstep $&tstop
  set tranplot = $curplot
  let vd = v(la) - v(lb)
  let settle = {$results}.settle
  let counted = {$results}.counted
  let offset = {$results}.offset

  * Each period is measured between two rising zero crossings. meas keeps
  * seven digits, so crossing times late in the run would lose the jitter,
  * while a period keeps it to 1 fs.
  let periods = vector(counted) * 0
  let k = 0
  while k < counted
    let rise = settle + 1 + k
    let next = rise + 1
    meas tran tk trig vd val=0 rise=$&rise targ vd val=0 rise=$&next
    let periods[k] = tk
    let k = k + 1
  end
  let rise = settle + 1
  meas tran first when vd=0 rise=$&rise
  let rise = settle + 1 + counted
  meas tran final when vd=0 rise=$&rise
  meas tran vmax max vd from=$&first to=$&final
  meas tran vmin min vd from=$&first to=$&final

  * Successive periods are differenced, because the period still drifts for
  * some hundred cycles after the kick. For white noise the periods are
  * independent, so the variance of the difference is twice the period
  * jitter's.
  let change = periods[1, counted - 1] - periods[0, counted - 2]
  let drift = mean(change)
  let jitter = sqrt(mean((change - drift)^2) / 2)
  let fosc = 1 / mean(periods)
  let pn = 10 * log10(fosc^3 * jitter^2 / offset^2)
  let value = fosc / 1e6
  echo "cycles_counted = $&counted"
  echo "fosc_mhz = $&value"
  let value = (vmax - vmin) * 1000
  echo "swing_mvpp = $&value"
  let value = jitter * 1e15
  echo "jitter_fs = $&value"
  echo "pn_600k_dbc = $&pn"
  setplot $results
  destroy $tranplot
end
.endc
.end
