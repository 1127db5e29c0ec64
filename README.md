# Fouvo

Fouvo sizes the 433 MHz LC VCO of an implant telemetry chip, and the PLL charge pump beside it, on IHP SG13G2 with 1.2 V devices. It searches spiral inductors by the guided random search of "Power Minimization of a 433-MHz LC VCO for an Implantable Neural Recording System" (Section III), writes the chosen spiral as a two-section pi model and as the kit's `inductor2` sign-off view, and draws it as a symmetric octagon on the top metals. The metal stack and rule values are read from the kit under `$PDK_ROOT/ihp-sg13g2`.

## 1 Set-up

Two commands do everything on a fresh machine with the kit installed. The first runs the main job (kit stack, spiral search, tank model, netlists, spiral layout and its geometric check) and the second runs the tests.

```sh
make
make test
```

Both create a virtual environment in `.venv` and install the package with its field libraries (numpy, jinja2, scikit-rf, klayout, pytest, matplotlib). All of them are served by PyPI here, so none is replaced.

## 2 Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC and LVS, extracts parasitics and runs the benches at the corners of the specification. It is configured in `signoff/vco.toml`, which includes the locked limits, and is run on what `make` has built.

```sh
make signoff
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is an open item of `signoff/pending`. The project's own cases that fail are listed in `tests/misses.md`.

## 3 Flow

Each step is a make target that writes under `build/` and reads only what the steps before it wrote.

| Target | Command | Writes |
|---|---|---|
| stack | `fouvo stack` | build/kit/stack.json |
| search | `fouvo search --shape octagon --generations 2000 --seed 1` | build/spiral/best.json, generations.csv |
| tank | `fouvo tank` | build/spiral/spiral_pi.spice, inductor2.spice, tank.json |
| netlists | `fouvo netlists` | build/netlists/spiral.spice, build/extracted/spiral.spice |
| layout | `fouvo layout` | build/gds/spiral.gds |
| check | `fouvo check-geometry build/gds/spiral.gds` | geometric check of the drawn spiral |

`fouvo spiral --shape square --diameter 435.3 --width 9.9 --spacing 2.4 --turns 10.9 --json` prints the lumped model of any geometry, with the rules it breaks.

## 4 Cross-checks and study

The commands below run outside the main job. `make study` takes hours on two cores and its figures go to `doc/figures`; doc/study.rst gives its results.

| Command | Result |
|---|---|
| `fouvo y11 FILE.spice --cell NAME --from 10MHz --to 5GHz --at 433MHz` | Leff, Q, peak Q and SRF from Y11 of a two-port subcircuit (ngspice, then scikit-rf on its Touchstone file), or of a .s2p file |
| `make -j2 study` | max-Rp against max-Q picks at each diameter cap, 100,000 generations a search, with the dense-grid optimum |
| `make benchmark` | children a second of the vectorised scoring against a per-child loop over the same children |

## 5 Repository

| Path | Contents |
|---|---|
| fouvo/ | the package: kit stack reader, spiral geometry, model and search, tank views, netlists, layout and own checks |
| targets/ | targets and design space of the spiral search |
| templates/ | Jinja2 SPICE templates |
| benches/ | ngspice decks that signoff runs |
| signoff/ | vco.toml, the copies of the locked limits, and the open items |
| tests/ | pytest tests; cases/ holds inputs the project writes, fixtures/ files from elsewhere, faults/ planted patches |
| doc/ | design review table and studies |
| .ci/run | installs everything and runs the test and sign-off commands |
