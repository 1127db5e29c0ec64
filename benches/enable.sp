enable bench of the VCO core
* -----------------------------------------------------------------------------
* enable.sp   Amplitude settling after EN rises
* -----------------------------------------------------------------------------

* supplies and controls
* The reference is a PMOS mirror on the chip, so this source gives way as
* IREF nears VDD while EN is low, in place of forcing 10 uA into an open node.
Vdd     vdd    0     {vdd}
Bref    vdd    iref  i = 10u * (1 - exp(-v(vdd, iref) / 25m))
Vtune   vtune  0     0.6
Vb3     b3     0     0
Vb2     b2     0     0
Vb1     b1     0     0
Vb0     b0     0     0

* EN is high in the operating point and AC runs (its dc value) and low when
* the transient starts (the pulse's first value), rising once at 1 ns.
Ven     en     0     dc {vdd}  pulse(0 {vdd} 1n 100p 100p 1 2)

* core with its tank and loads, and no kick
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
Xtank   la lb 0                                 spiral_pi
Cla     la     0     50f
Clb     lb     0     50f
Idrive  lb     la    dc 0  ac 1

.control
save la lb en vdd
option noinit

* results
* Every corner and crossing settles within 41 cycles, and the rule below needs
* 100 settled windows after that, so the run lasts 250 cycles. A start left
* undecided is run again for 600 cycles, which decide up to the row's 1000 ns.
setplot new
set results = $curplot
let fr3 = vector(16) * 0
let fr9 = vector(16) * 0
compose cycles values 250 600
let steps = 100
let final = 20
let least = 100
let failing = 1e6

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

* no code in the window leaves a failing settling time
if count eq 0
  echo "no code reaches 424 MHz to 442 MHz over VTUNE 0.3 V to 0.9 V"
  echo "settle_ns = $&failing"
end

* middle code used at VTUNE 0.6 V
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

  * resonance sets the window of one cycle
  ac lin 501 250meg 750meg
  set acplot = $curplot
  let b = imag(1 / (v(la) - v(lb)))
  let f = real(frequency)
  let n = floor(mean(b lt 0) * length(b) + 0.5)
  let lo = n - 1
  let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])
  setplot $results
  let period = 1 / {$acplot}.fr
  destroy $acplot
  let tstep = period / steps

  * short run first, long run if undecided
  let pass = 0
  let decided = 0
  while (decided eq 0) & (pass < length(cycles))
    if pass > 0
      destroy $sampled
      destroy $tranplot
    end
    let tstop = 1n + cycles[pass] * period
    let pass = pass + 1

    * differential amplitude in each window of one cycle after EN rises
    * The transient is resampled on its own step, so that a window is a fixed
    * count of samples. The resonance is a little below the oscillation, so
    * each window holds at least one whole cycle.
    tran $&tstep $&tstop
    set tranplot = $curplot
    let half = {$results}.vsup / 2
    meas tran ten when v(en)=$&half rise=1
    let vd = v(la) - v(lb)
    linearize vd
    set sampled = $curplot
    let first = ceil({$tranplot}.ten / {$results}.tstep)
    let windows = floor((length(vd) - first) / {$results}.steps)
    let envelope = vector(windows) * 0
    let k = 0
    while k < windows
      let start = first + k * {$results}.steps
      let stop = start + {$results}.steps - 1
      let envelope[k] = (vecmax(vd[start, stop]) - vecmin(vd[start, stop])) / 2
      let k = k + 1
    end

    * final amplitude over the last windows, and its spread
    let tail = envelope[windows - {$results}.final, windows - 1]
    let level = mean(tail)
    let spread = (vecmax(tail) - vecmin(tail)) / level

    * last window outside 10 % of the final amplitude
    let settled = 0
    let k = 0
    while k < windows
      if (envelope[k] < 0.9 * level) | (envelope[k] > 1.1 * level)
        let settled = k + 1
      end
      let k = k + 1
    end
    let settle = ((first + settled * {$results}.steps) * {$results}.tstep - {$tranplot}.ten) * 1e9

    * A start that is not settled with 100 windows to spare, or a final
    * amplitude that still moves, is not decided and fails.
    let decided = (windows - settled ge {$results}.least) & (spread le 0.02) & (level gt 1e-3)
    setplot $results
    let decided = {$sampled}.decided
  end

  * figures of the last pass
  setplot $sampled
  let millivolts = level * 1000
  echo "amplitude_final_mv = $&millivolts"
  echo "amplitude_spread = $&spread"
  echo "windows_settled = $&settled"
  if decided eq 0
    echo "settling is not decided within the run"
    let settle = {$results}.failing
  end
  echo "settle_ns = $&settle"
  setplot $results
  destroy $sampled
  destroy $tranplot
end
.endc
.end
