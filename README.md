# Fouvo

Fouvo is a Python sizing tool for the 433 MHz LC VCO of an implant telemetry chip on IHP SG13G2 with 1.2 V devices. Release 1, the spiral inductor, is built, and Release 2, the VCO core, is built and met on its schematic. The tool searches spiral inductors by the guided random search of "Power Minimization of a 433-MHz LC VCO for an Implantable Neural Recording System" (Section III), writes the chosen spiral as a two-section pi model (`spiral_pi`) and as the kit's `inductor2` sign-off view, and draws it as a symmetric octagon on the top metals. The metal stack and rule values are read from the kit under `$PDK_ROOT/ihp-sg13g2`. The tool then sizes the complementary cross-coupled VCO core around that spiral (`fouvo size-vco`), renders its netlist from a Jinja2 template, and signs off its schematic with seven benches at tt, ss and ff. Release 3 has begun with the project's laygo2 technology for SG13G2 and the core's central cell `vco_gm`, drawn from the sizing and signed off in drc, lvs and pex. The rest of the core's layout and the PLL charge pump beside it are planned (Section 7).

## 1 Set-up

The machine needs the tools and access listed below. `make` installs everything else into a virtual environment in `.venv`.

| Need | Used for |
|---|---|
| Python 3.11 or later as `python3`, with its venv module (python3-venv on Debian and Ubuntu) | the package and its virtual environment |
| GNU make 4.3 or later | the flow, whose tank rule is a grouped target |
| ngspice on PATH | the tank bench, the Y11 cross-check and the tests |
| magic on PATH | the tests' extraction of the spiral's plate capacitance, and sign-off |
| klayout on PATH | sign-off, whose LVS of the spiral runs the kit's KLayout deck |
| `$PDK_ROOT` holding `ihp-sg13g2` | metal stack, rule values and device models |
| g++ and the Python headers (python3-dev) | gdspy 1.6.13, which laygo2 writes GDS through and which PyPI serves only as source |
| access to PyPI | numpy, numba, scipy, jinja2, scikit-rf, klayout, laygo2 0.6.9, gdspy and PyYAML, with pytest (extra `test`) and matplotlib (extra `plot`) |
| the `signoff` command on PATH | sign-off only (Section 4) |

Two commands do everything on a fresh clone. The first runs the main job (kit stack, spiral search, tank model and plot, device tables, VCO sizing, netlists, the layouts of the spiral and of vco_gm, and their own checks) and the second runs the tests.

```sh
make
make test
```

On a clean clone of commit f74d9e6 with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`) on an otherwise quiet machine, `make` took 231 s (the virtual environment and the build of gdspy included), `make test` 717 s and the whole CI run 30 min 42 s, of which the sign-off run took 894 s (the schematic benches 796 s of it). The tests run as two pytest processes at once, the long transient benches in one and the rest in the other. The first search of a fresh clone also compiles the search's generation step with numba, which takes about 10 s and is cached in `__pycache__`.

All the field libraries are served by PyPI here, so none is replaced. matplotlib is the `plot` extra, which `make` installs. `fouvo tank` draws tank.png with it and stops with an error, before it writes anything, when it is missing.

`make` leaves the `fouvo` command in the virtual environment, not on PATH. Call it as `.venv/bin/fouvo`, or activate the environment first.

```sh
.venv/bin/fouvo --help
. .venv/bin/activate
fouvo spiral --shape octagon --diameter 592.89 --width 9.74 --turns 14
```

## 2 Flow

Each step is a make target that writes under `build/` and reads only what the steps before it wrote. The table below gives what each target writes. `make` alone runs every target from `stack` to `check`.

| Target | Command | Writes |
|---|---|---|
| `venv` | `python3 -m venv .venv`, then pip | .venv, with the package and the `test` and `plot` extras |
| `stack` | `fouvo stack` | build/kit/stack.json |
| `search` | `fouvo search --shape octagon --generations 2000 --seed 1` | build/spiral/best.json, generations.csv |
| `tank` | `fouvo tank` | build/spiral/spiral_pi.spice, inductor2.spice, tank.json, tank.png |
| `gmid` | `fouvo gmid` | build/gmid/CORNER.npz at each corner and crossing, index.json |
| `size-vco` | `fouvo size-vco` | build/vco/sizes.json, verdict.json |
| `netlists` | `fouvo netlists` | build/netlists/spiral.spice, build/netlists/vco_core.spice, build/extracted/spiral.spice |
| `layout` | `fouvo layout`, `fouvo layout --cell vco_gm` | build/gds/spiral.gds, build/gds/vco_gm.gds |
| `check` | `fouvo check-geometry build/gds/spiral.gds`, `fouvo check-ring build/gds/vco_gm.gds` | no file, but prints each measure and GEOMETRY PASS or FAIL, RING PASS or FAIL |
| `test` | two `pytest -q` processes, after `make` | nothing under build/ |
| `signoff` | `signoff run signoff/vco.toml`, after `make` | build/signoff/vco/ (report.json and each tool's logs) |
| `study` | `fouvo study` | build/study/SHAPE/study.json, doc/figures/study_SHAPE.png |
| `benchmark` | `fouvo benchmark` | no file, but prints children a second and the time of a search of 100,000 generations |
| `figures` | `fouvo picture build/gds/vco_gm.gds` | doc/figures/vco_gm.png, outside CI |
| `crossings` | `fouvo crossings` | build/crossings/crossings.json, the shortest benches at the crossings, outside CI |
| `clean` | | removes build/ |

A command that writes a build folder (`fouvo gmid`, `size-vco`, `netlists`, `crossings` and `bench`) holds a lock on it while it runs, so a second run on the same folder is refused at once with a line that names the run holding it. The lock is the kernel's lock on the file .fouvo.lock in the folder, so a run that dies leaves no stale lock behind.

The search can be changed from the command line with `SHAPE`, `GENERATIONS` and `SEED` (for example `make SEED=2`), the study with `STUDY_GENERATIONS`, and the build folder with `BUILD`.

The search runs four restarts on sub-seeds of one seed, shares the generations among them and ranks their best lists together, so that its pick does not hang on the seed. Seeds 1 to 4 pick the same octagon at CI's 2,000 generations (tests/test_search.py). The VCO's goal, `vco`, scores Rp with weight 1.0 and diameter with weight -0.4, as set and explained in targets/spiral.toml, because the design is power-minimised. `fouvo search --help` lists the paper's goals beside it. A generation is one compiled numba step, and a search of 100,000 generations takes about 40 s to 46 s on one core (`make benchmark`).

tank.png plots L and Q of `spiral_pi` against frequency at 27 C, driven balanced and with LB grounded, with 433 MHz and both self-resonances of `spiral_pi` marked. It also marks the design SRF (tank.json's `srf_mhz`, balanced at 85 C with the whole plate capacitance at the ports, which the search and signoff hold to 866 MHz) and the balanced L and Rp at 433 MHz.

The folders under build/ are listed below. Only the files named in the flow table are read by a later step; the rest are kept for inspection.

| Folder | Contents |
|---|---|
| build/kit/ | stack.json, the metal stack and rule values read from the kit |
| build/spiral/ | best.json and generations.csv of the search, spiral_pi.spice, inductor2.spice, tank.json and tank.png |
| build/gmid/ | the device table of each corner and crossing (CORNER.npz) and index.json |
| build/gmid/runs/ | the ngspice deck and raw file of each sweep (CORNER_nmos_vsbK, CORNER_pmos) |
| build/vco/ | sizes.json and verdict.json |
| build/vco/cells/ | the AC runs that characterise the bank and varactor at each corner (CORNER/) and the sizing passes of the bank's fixed capacitor (passK/) |
| build/vco/large/ | the large-signal drive runs of the pairs and the varactor's gate runs at each corner (CORNER/drive.sp, gate.sp), which set the predicted swing and the large-signal change of capacitance |
| build/netlists/, build/extracted/ | the schematic netlists of the spiral and the core, and the spiral's extracted view |
| build/gds/ | spiral.gds and vco_gm.gds |
| build/signoff/vco/ | signoff's report.json and each tool's script, command line and log |
| build/crossings/ | crossings.json and one folder of runs for each crossing and bench (`make crossings`) |
| build/bench/ | the runs of `fouvo bench`, one folder for each bench and corner (NAME/CORNER/) |
| build/study/ | study.json of each shape (`make study`) |

`fouvo size-vco` reads tank.json, the device tables and the settings of targets/vco.toml, each of which carries its reason there. It characterises the bank and varactor cells by ngspice AC runs at every corner, solves each code's resonance on the balanced admittance of `spiral_pi` at the corner's temperature, and picks the pairs' gm/Id, the tail and the mirror ratio for the least current that holds the start-up margin. verdict.json lists the rows the design must meet (`pass`) and, apart from them, the aims it is measured against (`aims`). The command exits 0 with a failing verdict, and exits 2 with one line on a missing or garbled input or a setting outside the bound written beside it in targets/vco.toml. The sizing ends after at most 336 designs on any tank (21 searches of the mirror ratio, each of at most 16 designs at `max_ratio` 150). A tank whose loss no ratio up to `max_ratio` can meet gets the design at `max_ratio`, written whole, with failing rows: on tests/cases/lossy_tank.json (the shipped spiral with the model's resistance taken at TopMetal2's least width of 2 um, a balanced Q of 0.91) the sizing evaluates 15 designs in about 30 s and fails 80 of its 100 rows (tests/test_sizing_inputs.py).

After the pairs' and tail's sizes, `fouvo size-vco` prints a line for each corner and crossing with the columns below, then each missed row with its reason (`missed:`), each missed aim (`aim missed:`), the files written and the run identity.

| Column | Meaning |
|---|---|
| `corner` | corner of the locked limits or crossing of targets/vco.toml |
| `tail current (uA)` | the tail's drain current at the corner |
| `core current (mA)` | the VDD current as sized: tail, IREF and the varactor's bias divider |
| `least ratio` | the least start-up ratio -G_active / G_tank over the codes used and both VTUNE ends |
| `common mode (V)` | the common mode of LA and LB |
| `headroom (mV)` | the tail's drain-source voltage above its saturation voltage |
| `codes used` | the codes that oscillate within 424 MHz to 442 MHz, or none |

### 2.1 Another spiral or carrier

The core is sized around the spiral that the search picks. It can be sized around any other spiral by writing that spiral's tank step by hand and running the steps after it. `fouvo tank --best FILE` reads a JSON file whose object `best` holds the geometry: `shape` (octagon or square), the outer diameter `d_um`, the width `w_um`, the spacing `s_um` and the turns `n`, as best.json of the search holds them. `fouvo spiral` prints the same geometry's figures and the rules that it breaks, and should be run on it first.

```sh
echo '{"best": {"shape": "octagon", "d_um": 555.28, "w_um": 7.78, "s_um": 5.0, "n": 15}}' > myspiral.json
.venv/bin/fouvo tank --best myspiral.json --stack build/kit/stack.json --out build/spiral
make size-vco netlists layout check
```

A later `make` keeps that tank as long as best.json is not rebuilt, and `make search` or a change of the stack replaces it with the search's pick.

The carrier is the specification's 433 MHz, with a window of 424 MHz to 442 MHz. The sizing places its codes by `carrier_mhz` and `window_mhz` of targets/vco.toml, inside the AC sweep band `band_mhz` (250 MHz to 800 MHz), and the search takes its figures at `frequency_mhz` of targets/spiral.toml with the SRF held to `srf_min_mhz`, twice the carrier. Other places hold 433 MHz itself: the balanced L and Rp that `fouvo tank` writes into tank.json, `cover` of fouvo/benches.py, the sign-off benches (benches/*.sp, which also hold the window) and the locked limits (the SRF row at 866 MHz). Changing the keys of the two targets files therefore moves the sizing and the search but not the benches or signoff, which still judge the design around 433 MHz. A sizing for another carrier has not been run.

### 2.2 Layout

The core's cells are drawn with laygo2 0.6.9 on the project's own SG13G2 technology in tech/sg13g2. Its YAML file holds the kit's rule values that the templates use (a test holds each to the kit's rule file), the project's drawing choices and the grids. templates.py defines user-defined templates for MOS rows (fingers of one width with a dummy finger at each end), p and n taps, closed tap rings and via stacks from Metal1 to TopMetal2, and grids.py the placement and routing grids, all on the kit's 5 nm grid. sg13g2.layermap is written from the kit's layer table by tech/sg13g2/layermap.py. laygo2 writes its GDS through gdspy, which `make` builds from source with g++. The export is 1000 times too large and carries every label on layer 0/0, so a klayout.db post-step (fouvo/layout/post.py) scales it by 0.001 and moves each label onto the text layer of the metal under it.

`fouvo layout --cell vco_gm` draws the core's central cell from build/vco/sizes.json, in the steps below. No size is typed into the generator.

1. The NMOS pair is drawn in two rows, ABBA above and BAAB below, a quarter of each device's fingers to a unit, with a dummy finger at each row end. The lower row and its wiring are the upper row turned half a turn about the pair's centre with A and B swapped, so LA and LB carry the same shapes. Each row has three Metal2 tracks over its Activ (sources, then the drains of each half), each unit's gates go up to a Metal2 segment and down a Metal3 strap to the other half's drain track, and the dummies' gates run out to the ring.
2. A closed p+ ring on VSS, contacted every 0.36 um, surrounds the NMOS pair. The PMOS pair is drawn in the same way above it, inside an n-well ring on VDD, with its sources and dummies joined to the ring.
3. Metal3 straps left and right of the rings join the LA tracks and the LB tracks of all four rows. The pair's sources reach the tail on a Metal3 strap down the cell's axis.
4. The tail row, the reference, the enable switch, the pull-down and the inverter sit in a second p+ ring below, with two rows of Metal3 buses (VSS, REF, IREF, ENB and REF, EN, ENB, VSS). The inverter's PMOS has an n-well ring of its own, fed from the PMOS pair's ring on Metal4.
5. VDD and VSS are Metal2 rails over the top and bottom rings, LA and LB are labelled on their Metal3 straps, and EN and IREF on Metal3 bus ends left of the cell.

The schematic of the same cell is the subcircuit `vco_gm` of build/netlists/vco_core.spice, which lists every dummy finger that the layout draws. A dummy's gate is on its rail and both its diffusions on the net of the end that it shares, the source, or the drain at the right end of a row of an odd finger count. signoff judges `vco_gm` by drc, lvs and pex. `fouvo check-ring` holds each pair inside a closed tap band of one polygon, contacted with at most 1 um of band between contacts along its centre line, under Metal1 on VSS (NMOS) or VDD (PMOS), because a ring that is missing, open or on the wrong net passes both drc and lvs. doc/figures/vco_gm.png shows the drawn cell (`make figures`).

The generator draws each pair in a multiple of 8 fingers, 16 or more, and each bias device in one finger. It refuses, in one line and before anything is written, a finger narrower than a contact with its Activ enclosure (0.30 um), pair or tail fingers so narrow that a gate's Metal2 lies closer than 0.24 um to a Metal2 track, and a tail too short to reach past the bias devices. The sizing rounds each pair only to an even finger count, so another sizing than the shipped one can give a pair that is refused (tests/misses.md).

## 3 Design figures

`make` prints the chosen spiral's figures in three ways, and only some of them are design figures. The design figures are those that the architecture gives for the tank ("Fouvo architecture", Section 5): the differential SRF, and L and Rp at 433 MHz driven balanced. The lumped figures and those with LB grounded are printed for reference. The table below lists each figure with its value for the pick of `make` (octagon d 592.89 um, w 9.74 um, 14 turns).

| Figure | Value | Printed by | Role |
|---|---|---|---|
| SRF, LA against LB, at 85 C with the whole plate capacitance at the ports (`srf_mhz`) | 866.0 MHz | `fouvo search` (line `best:`), tank.json, the tank bench | design, held to at least 866 MHz by the search and by signoff |
| L balanced at 433 MHz and 27 C | 94.11 nH | `fouvo tank`, line `differential` | design |
| Rp balanced at 433 MHz and 27 C | 1481 ohm | `fouvo tank`, line `differential` | design |
| lumped L and Q at 433 MHz | 79.65 nH, 6.69 | `fouvo search` | reference (no capacitance) |
| Leff, Q and SRF with LB grounded, of `spiral_pi` at 27 C | 119.73 nH, 4.260, 704.5 MHz | `fouvo tank`, line `LB grounded` | reference (the Y11 convention) |
| SRF of `spiral_pi` driven balanced, at 27 C | 1087.8 MHz | `fouvo tank`, line `differential` | reference (`spiral_pi` spreads the plate capacitance over its middle node) |

The tank bench (benches/tank.sp) also prints `srf_single_mhz`, the SRF of the sign-off view with LB grounded. It has no row in the specification and gates nothing. For the pick above it is 657.1 MHz at 85 C, below the 704.5 MHz of `spiral_pi`, because with LB grounded the whole plate capacitance at LA stands across the spiral.

### 3.1 VCO core

The core's design figures are the rows of the specification that signoff judges on the benches (Section 4.1). The sizing predicts the same quantities from the device tables and the spiral's admittance, and its predictions are design figures only where a row of verdict.json holds them. The table below gives each figure, where it is printed, and its value for the build of `make`. The bench figures are the worst over tt, ss and ff in the sign-off run of .ci/run on a clean clone of commit ae36440; the sizing figures are from build/vco/sizes.json of the same build.

| Figure | Value | Printed by | Role |
|---|---|---|---|
| core current, mean VDD current while oscillating (`core_ma`) | 0.266 mA, at most 1.5 mA | amplitude bench, signoff item core_current | design row |
| core current as sized, tail plus reference and divider currents at the corner's supply (`core_ua`) | 0.234 mA at tt, 0.224 mA at ss, 0.250 mA at ff | `fouvo size-vco`, column `core current (mA)`; sizes.json `corners.CORNER.core_ua`; verdict.json row core_current | prediction, held to the same 1.5 mA |
| start-up margin, -G_active / G_tank at resonance (`gm_ratio`) | 2.240 at ss, at least 2 | start-up bench, signoff item startup_margin | design row |
| start-up margin as sized (`ratio`) | 3.025 at tt, 2.245 at ss, 3.673 at ff | `fouvo size-vco`, column `least ratio`; verdict.json rows ratio and ratio_benched | prediction, held to 2.2 at the ratio corners and 2 elsewhere |
| tail current (`tail_ua`) | 220 uA, 22 times IREF of 10 uA | `fouvo size-vco`, line `pairs` (mirror ratio) and column `tail current (uA)` | sizing |
| start-up tail current (`startup_ua`) | 69.6 uA at tt | `fouvo size-vco`, line `start-up tail current` | prediction, checked by tests/test_startup_check.py |
| differential swing (`swing_mvpp`) | 739.8 mVpp, at least 200 mVpp | amplitude bench, signoff item swing | design row |
| tuning cover (`cover_pct`) | 4.95 %, at least 2 % | tuning bench, signoff item tuning_cover | design row |
| amplitude asymmetry (`asym_pct`) | 0.36 %, mean and 3 sigma within 5 % | Monte Carlo bench, signoff item amplitude_asymmetry | design row |
| phase noise at 600 kHz (`pn_600k_dbc`) | -115.9 dBc/Hz, at most -100 dBc/Hz (varies a little from run to run, trnoise) | noise bench, signoff item phase_noise | stretch row |
| enable settling (`settle_ns`) | 94.6 ns, at most 1000 ns | enable bench, signoff item enable_settling | stretch row |

### 3.2 verdict.json

verdict.json holds the sizing's judgement of its own design. Its fields are listed below.

| Field | Contents |
|---|---|
| `pass` | true when every row passes; `fouvo size-vco` prints SIZING PASS or SIZING FAIL from it |
| `rows` | the rows that the design must meet, one for each name and corner |
| `aims` | the aims that the design is measured against, in the same form, which never fail the sizing |
| `run` | the run identity, the same as in sizes.json: `id`, the digest of every input (`inputs`: tank.json, targets, limits and the device tables) and the tank's geometry and balanced figures (`tank`) |

Each row and aim holds `name`, `corner`, `value`, `limit`, `kind` (`min`, `max`, `above`, or `within` a two-value limit), `unit` and `pass`, and a failing row also `why`, a sentence that gives the comparison and the causes that the sizing knows of (no code in the window at that corner, the mirror ratio held at `max_ratio`). `fouvo size-vco` prints the same sentence after `missed:`. The rows are listed below. All but the last are written at every corner and crossing.

| Row | Value against limit |
|---|---|
| ratio | the start-up ratio as sized, at least `margin` (2.2) at the corners of `ratio_corners`, else the specification's 2 |
| ratio_benched | the ratio over the codes that the start-up bench measures, at least 2 |
| tail_current | the tail current, at least the current that the margin needs (ratio corners only) |
| core_current | the core current as sized, at most the specification's 1.5 mA |
| headroom | the tail's drain-source voltage above its saturation voltage, at least `headroom_min_mv` |
| codes_used, codes_used_small_signal | the count of codes whose band reaches the window, by oscillation and small-signal, from 1 to `max_codes` |
| band_overlap | the overlap of neighbouring codes' bands as a share of a band, at least `overlap_min` |
| window_gap, window_gap_lK | the widest part of 424 MHz to 442 MHz that no band reaches, with the spiral's L as drawn and scaled by K, at most 0 MHz |
| tuning_fall, oscillation_fall, monotonic, oscillation_monotonic | the least fall of frequency from one VTUNE point to the next, over 0.3 V to 0.9 V and over 0 V to VDD, small-signal and by oscillation, above 0 MHz |
| varactor_step_low, varactor_step_high | the VTUNE at which the varactor passes 10 % and 90 % of its step, inside 0.3 V to 0.9 V by `step_margin_v` |
| middle_frequency | the oscillation of the middle code at VTUNE 0.6 V at tt, within `carrier_tolerance_pct` of 433 MHz |

`fouvo netlists` reads verdict.json beside sizes.json and refuses, in one line, a verdict.json that is missing, cut short or without rows, whose `pass` disagrees with its rows, or whose run identity differs from that of sizes.json. It also refuses a sizes.json that lacks a block the template needs, and a `--tank` other than the tank.json that was sized.

An aim is not a row. verdict.json holds `rows`, which the sizing must meet and which set SIZING PASS or FAIL, and `aims`, which the design is measured against and which never fail the sizing. The one aim, core_current_aim, is the project's own target of 0.2 mA for the core current (`core_current_aim_ma` in targets/vco.toml), well under the specification's 1.5 mA. `make` prints `aim missed: core_current_aim` at each corner where the sized current lies above 0.2 mA, which it does at every corner today, and still ends with SIZING PASS.

## 4 Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC and LVS, extracts parasitics and runs the benches at the corners of the specification. It is not installed by `make`. Its configuration is signoff/vco.toml, which includes the locked limits, and it is run on what `make` has built.

```sh
make signoff
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is an open item of signoff/pending. The run ends in `SIGNOFF OPEN`. The spiral's items (DRC, LVS, extraction and the SRF row at tt, ss and ff) pass, drc, lvs and pex of `vco_gm` pass, every row of the core is met on its schematic at tt, ss and ff (the items ROW/schematic), and the core's own items stay open until it is laid out in Release 3. The faults pair_half_width and spiral_least_width (the spiral's resistance taken at TopMetal2's least width) are caught by startup_margin/schematic, and guard_ring_deleted by the ring check (`fouvo check-ring`), which is its command because an open ring or a lone tap strip passes drc and lvs. The fault spiral_narrow_turns is not caught (tests/misses.md) and is planted only by `signoff run --release`, which therefore fails, as no release may be cut while it stands. `signoff sim signoff/vco.toml tank --corner ss` prints every figure of the tank bench, `srf_single_mhz` included. The project's own cases that fail are listed in tests/misses.md.

### 4.1 VCO core benches

The core is rendered from templates/vco_core.spice.j2 and the sizes in build/vco/sizes.json. Without that file `fouvo netlists` writes the spiral's netlists alone and prints that vco_core was not rendered, and sign-off then fails the core's rows on the missing schematic. The bank (`vco_bank`) and the varactor (`vco_varactor`) are subcircuits of their own, so that the start-up bench can drive them alone. Until the core is laid out, signoff judges each of its rows on the schematic (the items ROW/schematic) at tt, ss and ff.

Every core bench loads LA and LB with 50 fF each, uses `spiral_pi` as the tank and feeds IREF with 10 uA. Each first finds the codes it measures from the resonance of the whole tank in an AC sweep of every code at both ends of VTUNE. The oscillation runs up to 3 % above that small-signal resonance, so a code is measured when its small-signal band over VTUNE 0.3 V to 0.9 V reaches 424 MHz / 1.03 to 442 MHz. That takes every code used, whose oscillation reaches 424 MHz to 442 MHz, and one more below it. The transients of the tuning and Monte Carlo benches start from a differential kick of 0.4 V, near the steady amplitude, whose charge is scaled to the tank capacitance from the slope of the AC susceptance, and they run 50 cycles of the AC resonance with 100 steps a cycle. The figures that the benches print are listed below.

| Bench | Figure | Meaning |
|---|---|---|
| startup | `gm_ratio` | lowest over the codes measured and both VTUNE ends of -G_active / G_tank at the tank's resonance, where G_tank is the real part of the balanced admittance of the spiral, the bank and the varactor, and G_active that of the core less the bank and varactor; 0 when no code reaches the window |
| startup | `code_used`, `codes_used` | each code used, and their count |
| startup | `ratio_v03_cK`, `ratio_v09_cK` | the ratio of code K at VTUNE 0.3 V and 0.9 V |
| startup | `fr_v03_mhz_cK`, `fr_v09_mhz_cK` | resonance of every code, 0 below the 250 MHz to 750 MHz sweep and 1e6 above it |
| startup | `vcm_v` | common mode of LA and LB, at which the spiral, bank and varactor are driven alone |
| amplitude | `swing_mvpp` | differential peak-to-peak over about 20 whole cycles at the end of a 50-cycle transient from a kick, one value for each code measured |
| amplitude | `core_ma` | mean VDD current over the same cycles, IREF included, one value for each code measured |
| amplitude | `code_measured`, `fr_mhz_cK`, `fosc_mhz_cK` | the lowest, middle and highest code used, with the AC resonance at VTUNE 0.6 V that sets the run's length and the frequency of the oscillation |
| tuning | `fosc_mhz_cK_vM` | frequency of code K at VTUNE M mV (300 and 900 mV, the two ends that cover_pct reads), from the rising zero crossings of the last 20 whole cycles |
| tuning | `cover_pct` | 100 min(433 - f_low, f_high - 433) / 433, where f_low to f_high is the reach around 433 MHz of the code bands (the lowest to the highest frequency of each code over VTUNE 0.3 V to 0.9 V) joined where neighbouring bands overlap or touch; 0 when 433 MHz lies in no band |
| tuning | `cover_low_mhz`, `cover_top_mhz` | f_low and f_high of that reach |
| tuning_ac (not a sign-off bench) | `fr_mhz_cK_vM` | small-signal resonance of each code used at VTUNE 0, 300, 450, 600, 750 and 900 mV and VDD |
| montecarlo | `asym_pct` | 200 (A_P - A_N) / (A_P + A_N) at the middle code used and VTUNE 0.6 V, where A_P and A_N are the peak-to-peak swings at LA and LB over the last 20 whole cycles; 100 when no code reaches the window |
| montecarlo | `swing_la_mvpp`, `swing_lb_mvpp`, `code_measured` | A_P, A_N and the code |
| enable | `settle_ns` | time from EN rising through half of VDD to the start of the first one-cycle window after which every window's differential amplitude lies within 10 % of the final amplitude; 1e6 when that is not decided within the run |
| enable | `amplitude_final_mv`, `amplitude_spread`, `windows_settled` | the final amplitude (mean of the last 20 windows), their spread relative to it, and the windows before the settled ones |
| noise | `pn_600k_dbc` | 10 log10(f0^3 sigma_T^2 / (600 kHz)^2) from the period jitter of 1,000 cycles at the middle code measured and VTUNE 0.6 V, with trnoise sources across LA-LB sized in the same run from a .noise analysis of the static core (white and 1/f for the devices, white for the spiral) |

The enable bench holds the core at the middle code used and VTUNE 0.6 V with no kick, and EN rises at 1 ns with IREF from a source that gives way as IREF nears VDD, as the reference mirror on the chip does. The core starts from EN alone in ngspice. A run lasts 250 cycles, and a run that is not decided is run again for 600 cycles, which decide a settling time up to the row's 1000 ns. A run is decided only if at least 100 settled windows follow the settling point, the last 20 windows spread by at most 2 % and the final amplitude exceeds 1 mV. In any other case the bench prints 1e6 ns, which fails the row.

The Monte Carlo bench runs once for each mismatch sample that signoff draws (40 at each of tt, ss and ff). signoff judges asym_pct by its mean plus and minus three standard deviations.

`fouvo bench NAME --corner C` runs one bench deck on the built netlists at a corner of the locked limits, outside signoff and with the same model sections, and prints every figure that the deck prints. The start-up bench at ss takes about 4 s, and its run is written to build/bench/startup/ss/ unless `--out` names another folder.

```sh
.venv/bin/fouvo bench startup --corner ss
```

It ends with `gm_ratio = 2.24011`, the figure that signoff judges as startup_margin at ss, after the ratio and resonance of every code at both VTUNE ends. An unknown bench or corner, a corner value out of range (such as `vdd = 1200`, a supply written in mV) or a missing netlist ends with exit 2 and one line.

`fouvo.benches` runs any bench at a corner of the locked limits outside signoff, with the same model sections, and `fouvo.benches.startup` returns the ratios of each code used at each VTUNE end. `fouvo.benches.tuning_figures` reads a tuning run, recomputes cover_pct from the frequencies at VTUNE 0.3 V and 0.9 V, and refuses a run whose cover_pct disagrees or that prints a monotonic flag. Monotonic tuning has no row in the specification, so tests/test_tuning_monotonic.py runs benches/tuning_ac.sp, an AC scan of the small-signal resonance at seven VTUNE points, on the built core at tt, ss and ff. It fails if any code used does not fall from each point to the next, and the extracted core joins its list of cores once it is built. tests/test_startup_check.py is the independent start-up check. At the typical corner, at the code and VTUNE point where the sizing predicts its start-up current (the middle code at 0.6 V), a transient with the tail at the predicted start-up current must grow from a 1 mV kick over 40 cycles and one at half of it must decay, and a bisection of six steps finds the measured threshold.

## 5 One spiral

`fouvo spiral` prints the lumped model of any geometry, with the rules that it breaks, and prints the figures even when a rule is broken. Its SRF takes Rs at `--temperature` (27 C unless given), where the search takes it at 85 C.

The square spiral of Table I of "Power Minimization of a 433-MHz LC VCO for an Implantable Neural Recording System" cannot be built on SG13G2 as given.

```sh
.venv/bin/fouvo spiral --shape square --diameter 435.3 --width 9.9 --spacing 2.4 --turns 10.9
```

It breaks one rule of the kit and one of the tool. The kit's TM2.bR (wide-line spacing) asks for 5 um between TopMetal2 lines wider than 5 um, against the paper's 2.4 um. The tool's turn count rule asks for whole quarter turns in the square family, against the paper's 10.9 turns. With the spacing of the kit's rules (the default when `--spacing` is left out) and 11 turns the same outline breaks nothing, and gives L 38.1 nH, Rp 559 ohm and SRF 1747 MHz at 27 C.

```sh
.venv/bin/fouvo spiral --shape square --diameter 435.3 --width 9.9 --turns 11
```

Note that only the octagon is drawn. The square family is modelled and studied, because the kit's LVS deck reads a square spiral with one underpass as d=0 and nr_r=1.

## 6 Cross-checks and study

The commands below run outside the main job. The study's figures go to doc/figures, and doc/study.rst gives its results and the run times of its last run.

| Command | Result |
|---|---|
| `fouvo y11 FILE.spice --cell NAME --from 10MHz --to 5GHz --at 433MHz` | Leff, Q, peak Q and SRF from Y11 of a two-port subcircuit (ngspice, then scikit-rf on its Touchstone file), or of a .s2p file |
| `make -j2 study` | max-Rp against max-Q picks at each diameter cap, 100,000 generations a search, with the dense-grid optimum, one shape a core |
| `make benchmark` | children a second of the compiled generation step against numpy and a per-child loop over the same children, and the time of a whole search of 100,000 generations |
| `make crossings` | the tank, start-up, amplitude and tuning benches at the crossings of targets/vco.toml, judged against the rows of the locked limits (doc/crossings.rst) |

`make crossings` prints the count of its runs first and then a line as each run ends, with the rows that it met and the time since the start. Its 28 runs at seven crossings took 470 s on two workers (`fouvo crossings --workers 2` on the build of commit ae36440), most of it in the tuning runs.

targets/vco.toml holds two kinds of crossing. A `[[crossing]]` is a condition beyond the sign-off corners (process, supply, temperature and passive extremes) at which `fouvo gmid` builds a device table and the sizing checks its headroom and the varactor's step, so it shapes the design. A `[[crossing_run]]` is a run of `make crossings` only. One that gives just a name runs at the `[[crossing]]` of that name, and one that gives its own process, vdd, temp, res and cap (such as ss_passives_bcs, the passives against the transistors) is a run condition of its own, which the sizing never sees.

## 7 Built and planned

The releases below follow the specification. Releases 1 and 2 are built, Release 2 on the core's schematic, and Release 3 has begun.

| Release | Contents | State |
|---|---|---|
| 1 | spiral search, pi model and sign-off view, Y11 and ngspice cross-checks, max-Rp against max-Q study, spiral layout and its sign-off | built |
| 2 | sizing of the complementary cross-coupled VCO core around `spiral_pi`, its netlists and benches, sign-off of its schematic at tt, ss and ff, crossing runs | built |
| 3 | layout of the core and of the whole VCO, extracted sign-off, LEF, Verilog-A model and datasheet | begun: the laygo2 technology and `vco_gm`, with the ring check |
| 4 | the PLL charge pump, sized from Pelgrom coefficients fitted to the kit's Monte Carlo | planned |

signoff/pending lists every row and item that is still open.

## 8 Repository

The tree follows the flow.

| Path | Contents |
|---|---|
| fouvo/ | the package: kit stack reader, spiral geometry, model and search, tank views and plot, device tables, netlists, bench runs and the start-up check, layout and own checks |
| targets/ | targets and design space of the spiral search |
| templates/ | Jinja2 SPICE templates |
| tech/sg13g2/ | the project's laygo2 technology: rule values and grids (YAML), templates, grids and the layer map with its generator |
| benches/ | ngspice decks that signoff runs |
| signoff/ | vco.toml, the copies of the locked limits, and the open items |
| tests/ | pytest tests, the inputs that the project writes (cases/), the planted faults (faults/) and the listed misses (misses.md) |
| doc/ | design review table, the study of the search, the crossing runs, the run budget and the figures (figures/) |
| .ci/run | installs everything and runs the test and sign-off commands |
