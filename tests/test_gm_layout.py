# -----------------------------------------------------------------------------
# test_gm_layout.py   Drawn vco_gm against its sizing and schematic
# -----------------------------------------------------------------------------

import collections
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fouvo import cli, netlist
from fouvo.layout import tech

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "vco" / "sizes.json"
CORE  = ROOT / "build" / "netlists" / "vco_core.spice"
PATCH = ROOT / "tests" / "faults" / "guard_ring_deleted.patch"

PINS = {
    "VDD":  "Metal2",
    "VSS":  "Metal2",
    "LA":   "Metal3",
    "LB":   "Metal3",
    "EN":   "Metal3",
    "IREF": "Metal3",
}
PAIRS   = {"nmos": "pair_n", "pmos": "pair_p"}
MODELS  = {"nmos": netlist.NMOS, "pmos": netlist.PMOS}
STACK   = (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", None))
WIRING  = ("Metal2", "Metal3")
DUMMIES = 2         # a dummy finger at each end of a row
ROWS    = 2         # rows of a pair

INSTANCE = re.compile(r"X\S+(?:\s+\S+){4}\s+(\S+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)")


def _built(path):
    if not path.is_file():
        pytest.fail(f"run make first; missing {path.relative_to(ROOT)}")
    return path


def _run(capsys, *argv):
    """Exit code, standard output and the lines of standard error of one command."""
    try:
        code = cli.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err.strip().splitlines()


def _draw(sizes, path):
    assert cli.main(["layout", "--cell", "vco_gm", "--sizes", str(sizes), "--out", str(path)]) == 0
    return _Drawing(path)


def _sizes_copy(folder, name, **changes):
    """A copy of the built sizes.json with one device changed."""
    sizes = json.loads(_built(SIZES).read_text())
    sizes["devices"][name].update(changes)
    path = folder / "sizes.json"
    path.write_text(json.dumps(sizes, indent=2))
    return path


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------

class _Drawing:
    def __init__(self, path):
        self.path = path
        self.table = tech.read_table()
        self.names = {number: name for name, number in self.table.items()}
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.tops = list(self.layout.top_cells())
        self.cell = self.tops[0]

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*self.table[name]))).merged()

    def labels(self):
        """(layer name, text, point) of every label in the top cell itself."""
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            name = self.names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    found.append((name, shape.text.string, db.Point(shape.text.x, shape.text.y)))
        return found

    def gates(self):
        """{kind: Region} of the gates outside and inside NWell."""
        active, poly, well = self.region("Activ.drawing"), self.region("GatPoly.drawing"), self.region("NWell.drawing")
        gates = active & poly
        split = {"nmos": gates.outside(well), "pmos": gates.inside(well)}
        assert sum(region.count() for region in split.values()) == gates.count(), "a gate straddles the NWell edge"
        return split

    def fingers(self):
        """Counter of (model, length, width) in nm over every drawn gate.

        The width is half the gate's edge shared with diffusion, so a gate with
        diffusion on one side only shows up at half its width.
        """
        diffusion = (self.region("Activ.drawing") - self.region("GatPoly.drawing")).edges()
        found = collections.Counter()
        for kind, region in self.gates().items():
            for gate in region.each():
                shared = db.Region(gate).edges() & diffusion
                width = sum(edge.length() for edge in shared.each()) / 2
                length = gate.area() / width if width else 0
                found[(MODELS[kind], round(length), round(width))] += 1
        return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """vco_gm drawn by the command line from the built sizes.json."""
    return _draw(_built(SIZES), tmp_path_factory.mktemp("gm") / "vco_gm.gds")


@pytest.fixture(scope="module")
def grid_nm(stack):
    return round(stack["grid_um"] * 1000)


def _expected(sizes, grid_nm):
    """Counter of (model, length, width) in nm that the sizes ask for, with
    every finger width rounded down to the grid."""
    expected = collections.Counter()
    for name, device in json.loads(Path(sizes).read_text())["devices"].items():
        width = round(device["w_um"] * 1000) // (device["ng"] * grid_nm) * grid_nm
        length = round(device["l_um"] * 1000)
        count = 2 * device["ng"] + ROWS * DUMMIES if name in PAIRS.values() else device["ng"] + DUMMIES
        expected[(device["model"], length, width)] += count
    return expected


# -----------------------------------------------------------------------------
# Cell and pins
# -----------------------------------------------------------------------------

def test_one_top_cell(drawn):
    assert [cell.name for cell in drawn.tops] == ["vco_gm"]


def test_pins_are_labelled_once_over_their_metal(drawn):
    labels = drawn.labels()
    assert sorted(text for _, text, _ in labels) == sorted(PINS)
    for layer, text, point in labels:
        assert layer == f"{PINS[text]}.text", text
        metal = drawn.region(f"{PINS[text]}.drawing")
        assert any(polygon.inside(point) for polygon in metal.each()), f"{text} at {point} lies on no {PINS[text]}"


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def test_gates_follow_the_sizes(drawn, grid_nm):
    found, expected = drawn.fingers(), _expected(SIZES, grid_nm)
    print("drawn gates: " + ", ".join(f"{count} of {width / 1000:g}/{length / 1000:g} um {model}"
                                      for (model, length, width), count in sorted(found.items())))
    assert found == expected


def test_wider_pair_gives_wider_gates(tmp_path, grid_nm):
    """pair_n at 128 um in 32 fingers gives fingers of 4.0 um."""
    sizes = _sizes_copy(tmp_path, "pair_n", w_um=128.0, ng=32)
    found = _draw(sizes, tmp_path / "vco_gm.gds").fingers()
    assert found == _expected(sizes, grid_nm)
    pair = json.loads(sizes.read_text())["devices"]["pair_n"]
    widths = {width for (model, length, width) in found
              if model == pair["model"] and length == round(pair["l_um"] * 1000)}
    assert widths == {4000}


def test_pair_fingers_off_eight_are_refused(capsys, tmp_path):
    sizes = _sizes_copy(tmp_path, "pair_n", ng=36)
    out = tmp_path / "vco_gm.gds"
    code, _, lines = _run(capsys, "layout", "--cell", "vco_gm", "--sizes", sizes, "--out", out)
    assert code == 2
    assert len(lines) == 1, lines
    assert "pair_n" in lines[0] and "36" in lines[0] and "multiple of 8" in lines[0]
    assert not out.exists()


def _refused(capsys, tmp_path, name, **changes):
    """The one line with which fouvo layout refuses a changed device."""
    sizes = _sizes_copy(tmp_path, name, **changes)
    out = tmp_path / "vco_gm.gds"
    code, _, lines = _run(capsys, "layout", "--cell", "vco_gm", "--sizes", sizes, "--out", out)
    assert code == 2
    assert len(lines) == 1, lines
    assert not out.exists()
    return lines[0]


@pytest.mark.parametrize("name", ["pair_n", "pair_p"])
def test_eight_finger_pair_is_refused(capsys, tmp_path, name):
    line = _refused(capsys, tmp_path, name, w_um=40.0, ng=8)
    assert name in line and "at least 16" in line


def test_narrow_pair_fingers_are_refused(capsys, tmp_path):
    """Fingers of 2.5 um bring the gates' Metal2 segment 0.14 um from the D_A track."""
    line = _refused(capsys, tmp_path, "pair_n", w_um=80.0, ng=32)
    assert "gate segment of pair_n" in line and "too narrow" in line


@pytest.mark.parametrize("width, drawn", [(0.29, False), (0.30, True)])
def test_bias_finger_holds_a_contact(capsys, tmp_path, width, drawn):
    """0.30 um is a contact of 0.16 um with 0.07 um of Activ on each side."""
    if drawn:
        assert _draw(_sizes_copy(tmp_path, "inverter_n", w_um=width), tmp_path / "vco_gm.gds").fingers()
    else:
        line = _refused(capsys, tmp_path, "inverter_n", w_um=width)
        assert "290 nm is narrower than a contact" in line


def test_sixteen_finger_pair_keeps_tail_apart(tmp_path):
    """With 16 fingers the middle unit has three inner sources; its gate
    straps must stay off the axis, where TAIL runs down on Metal3."""
    drawing = _draw(_sizes_copy(tmp_path, "pair_n", w_um=80.0, ng=16), tmp_path / "vco_gm.gds")
    extractor, metals = _extract(drawing)
    tail = extractor.probe_net(metals["Metal3"], db.Point(0, 0))
    assert tail is not None, "no Metal3 on the axis at the NMOS pair's centre"
    points = {text: point for _, text, point in drawing.labels()}
    for port in ("LA", "LB"):
        net = extractor.probe_net(metals[PINS[port]], points[port])
        assert net is not None and net.cluster_id != tail.cluster_id, port


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss in tests/misses.md: the sizing rounds a pair to an even finger count, "
                          "the layout needs a multiple of 8")
def test_sized_pairs_can_be_drawn(capsys, tmp_path):
    """The pairs that the sizing builds at IREF 15 uA and ratio 15 (a sizing
    run with iref_ua = 15 ended there) must be drawable."""
    from fouvo.vco import sizing
    config = {"iref_ua": 15.0, "pair": {"finger_um": 5.0, "l_n_um": 0.15, "l_p_um": 0.15},
              "tail": {"finger_um": 5.0}}
    half = 15 * 15e-6 / 2
    choice = {"density_n": half / 160.0, "density_p": half / 250.0, "density_t": 15e-6 / 3.0, "l_t": 1.0}
    built = sizing.build(choice, 15, config)
    assert (built["pair_n"]["ng"], built["pair_p"]["ng"]) == (32, 50)
    sizes = json.loads(_built(SIZES).read_text())
    sizes["devices"].update(pair_n=built["pair_n"], pair_p=built["pair_p"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes, indent=2))
    code, _, lines = _run(capsys, "layout", "--cell", "vco_gm", "--sizes", path, "--out", tmp_path / "vco_gm.gds")
    assert code == 0, lines


@pytest.mark.parametrize("text", [None, '{"devices": {"pair_n": '], ids=["missing", "garbled"])
def test_missing_or_garbled_sizes_are_refused(capsys, tmp_path, text):
    sizes = tmp_path / "sizes.json"
    if text is not None:
        sizes.write_text(text)
    out = tmp_path / "vco_gm.gds"
    code, _, lines = _run(capsys, "layout", "--cell", "vco_gm", "--sizes", sizes, "--out", out)
    assert code == 2
    assert len(lines) == 1, lines
    assert str(sizes) in lines[0]
    assert not out.exists()


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def _schematic_fingers(path):
    """{(model, length): sorted finger widths} in nm of the subcircuit vco_gm."""
    text = _built(path).read_text()
    found = re.search(r"^\.subckt\s+vco_gm\b.*?^\.ends\b", text, re.M | re.S)
    if not found:
        pytest.fail(f"{path} holds no subcircuit vco_gm; run make netlists")
    fingers = collections.defaultdict(list)
    for line in found.group(0).splitlines()[1:-1]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = INSTANCE.fullmatch(line)
        if not match:
            pytest.fail(f"{path}: unparsed line in vco_gm: {line!r}")
        model, width, length, count = match.groups()
        fingers[(model, round(float(length) * 1000))] += [float(width) * 1000 / int(count)] * int(count)
    return {key: sorted(widths) for key, widths in fingers.items()}


def test_gates_match_the_schematic(drawn, grid_nm):
    """Finger count and width per model and length against vco_gm of the
    built vco_core; a drawn finger may lie up to one grid step under the
    schematic's."""
    schematic = _schematic_fingers(CORE)
    drawn_fingers = collections.defaultdict(list)
    for (model, length, width), count in drawn.fingers().items():
        drawn_fingers[(model, length)] += [width] * count
    assert sorted(drawn_fingers) == sorted(schematic)
    for key, widths in schematic.items():
        found = sorted(drawn_fingers[key])
        assert len(found) == len(widths), key
        for drawn_width, width in zip(found, widths):
            assert 0 <= width - drawn_width < grid_nm, (key, drawn_width, width)


# -----------------------------------------------------------------------------
# LA and LB wiring
# -----------------------------------------------------------------------------

def _extract(drawn):
    """Extractor and conductor layers of a drawn cell, diffusion up to Metal4."""
    layout, cell, table = drawn.layout, drawn.cell, drawn.table
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*table[name]), name)

    active, poly, contact = layer("Activ.drawing"), layer("GatPoly.drawing"), layer("Cont.drawing")
    diffusion = active - poly
    extractor.register(diffusion, "diffusion")
    for one in (diffusion, poly, contact):
        extractor.connect(one)
    extractor.connect(contact, diffusion)
    extractor.connect(contact, poly)

    metals, below = {}, contact
    for metal, via in STACK:
        conductor = layer(f"{metal}.drawing") + layer(f"{metal}.pin")
        extractor.register(conductor, metal)
        extractor.connect(conductor)
        extractor.connect(below, conductor)
        metals[metal] = conductor
        if via:
            below = layer(f"{via}.drawing")
            extractor.connect(below)
            extractor.connect(conductor, below)
    extractor.extract_netlist()
    return extractor, metals


@pytest.fixture(scope="module")
def nets(drawn):
    """Nets of the drawn cell, with LA and LB probed at their labels."""
    extractor, metals = _extract(drawn)
    points = {text: point for _, text, point in drawn.labels()}
    found = {}
    for port in ("LA", "LB"):
        net = extractor.probe_net(metals[PINS[port]], points[port])
        assert net is not None, f"no net under the {port} label"
        found[port] = net
    assert found["LA"].cluster_id != found["LB"].cluster_id, "LA and LB are one net"

    def shapes(port, metal):
        return extractor.shapes_of_net(found[port], metals[metal], True).merged()

    return shapes


def _block(drawn, kind, grid_nm):
    """Ring box and gate box of a pair, found from the pair's finger size."""
    pair = json.loads(SIZES.read_text())["devices"][PAIRS[kind]]
    width = round(pair["w_um"] * 1000) // (pair["ng"] * grid_nm) * grid_nm
    length = round(pair["l_um"] * 1000)
    gates = [gate for gate in drawn.gates()[kind].each()
             if sorted((gate.bbox().width(), gate.bbox().height())) == sorted((width, length))]
    assert len(gates) == 2 * pair["ng"] + ROWS * DUMMIES, kind
    box = db.Region(gates).bbox()
    rings = [polygon.bbox() for polygon in drawn.region("Activ.drawing").each()
             if polygon.holes() and box.inside(polygon.bbox())]
    assert rings, f"no closed Activ ring around the {kind} pair"
    return min(rings, key=lambda ring: ring.area()), box


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_la_and_lb_wiring_are_turned_images(drawn, nets, grid_nm, kind):
    """Inside the pair's ring, the Metal2 and Metal3 of LA turned half a turn
    about the pair's centre are those of LB."""
    ring, gates = _block(drawn, kind, grid_nm)
    assert ring.center() == gates.center(), (ring, gates)
    turn = db.Trans(db.Trans.R180, db.Vector(gates.left + gates.right, gates.bottom + gates.top))
    inside = db.Region(ring)
    for metal in WIRING:
        la, lb = nets("LA", metal) & inside, nets("LB", metal) & inside
        assert not la.is_empty(), f"no LA {metal} in the {kind} ring"
        difference = la.transformed(turn) ^ lb
        assert difference.is_empty(), f"{metal} of the {kind} pair differs at {difference.bbox()}"


def test_la_and_lb_straps_are_mirror_images(drawn, nets, grid_nm):
    """Outside the rings, the Metal2 and Metal3 of LA mirrored about the
    pairs' axis are those of LB, moved along the axis by one offset."""
    blocks = [_block(drawn, kind, grid_nm) for kind in PAIRS]
    axis = {gates.left + gates.right for _, gates in blocks}
    assert len(axis) == 1, "the pairs do not share one axis"
    rings = db.Region()
    for ring, _ in blocks:
        rings.insert(ring)
    mirror = db.Trans(db.Trans.M90, db.Vector(axis.pop(), 0))
    la = {metal: (nets("LA", metal) - rings).transformed(mirror) for metal in WIRING}
    lb = {metal: nets("LB", metal) - rings for metal in WIRING}
    shift = lb["Metal3"].bbox().bottom - la["Metal3"].bbox().bottom
    for metal in WIRING:
        assert not la[metal].is_empty(), f"no LA {metal} outside the rings"
        difference = la[metal].moved(0, shift) ^ lb[metal]
        assert difference.is_empty(), f"{metal} outside the rings differs at {difference.bbox()}"


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def test_ring_check_passes(drawn, capsys):
    code, out, _ = _run(capsys, "check-ring", drawn.path)
    assert code == 0, out
    assert out.splitlines()[-1] == "RING PASS"


def test_deleted_guard_ring_fails_the_ring_check(capsys, tmp_path):
    """The fault patch on a copy of fouvo and tech; run from the copy's root,
    python -m fouvo imports the patched package."""
    sizes = _built(SIZES)
    copy = tmp_path / "copy"
    for name in ("fouvo", "tech"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--input", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    def run(*arguments):
        result = subprocess.run([sys.executable, *arguments], cwd=copy, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout

    imported = run("-c", "import fouvo; print(fouvo.__file__)").strip()
    assert Path(imported).resolve().is_relative_to(copy.resolve()), imported
    gds = tmp_path / "vco_gm.gds"
    run("-m", "fouvo", "layout", "--cell", "vco_gm", "--sizes", str(sizes), "--out", str(gds))

    code, out, _ = _run(capsys, "check-ring", gds)
    lines = out.splitlines()
    assert code == 1, out
    assert lines[-1] == "RING FAIL"
    assert [line.split()[-1] for line in lines if line.startswith("nmos ring")] == ["fail"] * 3
    assert all(line.split()[-1] == "pass" for line in lines if line.startswith("pmos"))
