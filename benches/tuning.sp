tuning bench of the VCO core
* -----------------------------------------------------------------------------
* tuning.sp   Oscillation frequency at both VTUNE ends, every code used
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

* A balanced AC drive finds the resonance, and in the transient the same
* source gives the kick, scaled to the tank at each point.
Idrive  lb     la    dc 0  ac 1  pulse(0 1m 50p 10p 10p 200p 1)

.control
save la lb vdd
option noinit

* results
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0
let kick = 0.4
let cycles = 50
let measured = 20

op
set opplot = $curplot
let vsup = v(vdd)
setplot $results
let vsup = {$opplot}.vsup
destroy $opplot

* VTUNE at both ends of the band
* Monotonic tuning over 0 V to VDD is held by the small-signal resonance in
* tests/test_tuning_monotonic.py, so the transients run at the ends only.
let points = vector(2)
let points[0] = 0.3
let points[1] = 0.9
let fosc = vector(32) * 0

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

* every code used at both ends, 50 cycles from a kick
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
  while point < 2
    let volts = points[point]
    alter @vtune[dc] = $&volts
    let millivolts = floor(volts * 1000 + 0.5)
    set pointname = "$&millivolts"

    * resonance and tank capacitance at this point
    * dB/domega is twice the tank capacitance at resonance.
    ac lin 501 250meg 750meg
    set acplot = $curplot
    let b = imag(1 / (v(la) - v(lb)))
    let f = real(frequency)
    let n = floor(mean(b lt 0) * length(b) + 0.5)
    let lo = n - 1
    let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])
    let ceff = (b[n] - b[lo]) / (2 * pi * (f[n] - f[lo])) / 2
    setplot $results
    let period = 1 / {$acplot}.fr
    let peak = kick * {$acplot}.ceff / 210p
    destroy $acplot
    alter @idrive[pulse] = [ 0 $&peak 50p 10p 10p 200p 1 ]
    let tstep = period / 100
    let tstop = cycles * period

    * frequency over the last whole cycles
    tran $&tstep $&tstop
    set tranplot = $curplot
    let vd = v(la) - v(lb)
    meas tran tlast when vd=0 rise=last
    let tfrom = tlast - ({$results}.measured + 0.5) * {$results}.period
    meas tran tfirst when vd=0 rise=1 td=$&tfrom
    meas tran tnext when vd=0 rise=2 td=$&tfrom
    let whole = floor((tlast - tfirst) / (tnext - tfirst) + 0.5)
    let mhz = whole / (tlast - tfirst) / 1e6
    setplot $results
    let fosc[2 * pick + point] = {$tranplot}.mhz
    destroy $tranplot
    let mhz = fosc[2 * pick + point]
    echo "fosc_mhz_c{$codename}_v{$pointname} = $&mhz"
    let point = point + 1
  end
  let pick = pick + 1
end

* bands over VTUNE 0.3 V to 0.9 V
let bandlow = vector(16) * 0
let bandtop = vector(16) * 0
let pick = 0
while pick < count
  let low = fosc[2 * pick]
  let top = fosc[2 * pick + 1]
  if top < low
    let low = fosc[2 * pick + 1]
    let top = fosc[2 * pick]
  end
  let bandlow[pick] = low
  let bandtop[pick] = top
  let pick = pick + 1
end

* the contiguous reach around 433 MHz grows by every band that overlaps it
let low = 433
let top = 433
let inside = 0
let pick = 0
while pick < count
  if (bandlow[pick] <= 433) & (bandtop[pick] >= 433)
    let inside = 1
  end
  let pick = pick + 1
end
let pass = 0
while (pass < count) & (inside > 0)
  let pick = 0
  while pick < count
    if (bandlow[pick] <= top) & (bandtop[pick] >= low)
      if bandlow[pick] < low
        let low = bandlow[pick]
      end
      if bandtop[pick] > top
        let top = bandtop[pick]
      end
    end
    let pick = pick + 1
  end
  let pass = pass + 1
end
echo "cover_low_mhz = $&low"
echo "cover_top_mhz = $&top"

* 433 MHz outside every band leaves a failing cover
let cover = 0
if inside > 0
  let cover = 100 * (433 - low) / 433
  if top - 433 < 433 - low
    let cover = 100 * (top - 433) / 433
  end
end
if count eq 0
  echo "no code reaches 424 MHz to 442 MHz over VTUNE 0.3 V to 0.9 V"
end
echo "cover_pct = $&cover"
.endc
.end
