# -----------------------------------------------------------------------------
# test_design_review.py   Presence and coverage of the review table
# -----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
FINDINGS           = 11
RELEASE_2_FINDINGS = 16
RELEASE_3_FINDINGS = 25
LAYOUT_FINDINGS    = 33


def _rows(section):
    """Rows of the first list-table after a section title, as lists of cells."""
    text = REVIEW.read_text()
    start = text.index(section)
    table = text[text.index(".. list-table::", start):]
    rows, cells = [], None
    for line in table.splitlines()[1:]:
        if line.startswith("   * - "):
            cells = [line[7:].strip()]
            rows.append(cells)
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:].strip())
        elif line and not line.startswith(" "):
            break
    return rows[1:]


def test_every_finding_has_a_row():
    rows = _rows("1 Plan review")
    assert [row[0] for row in rows] == [str(number) for number in range(1, FINDINGS + 1)]
    for row in rows:
        assert len(row) == 5 and all(row)
        assert row[2] in ("high", "medium", "low")


def test_release_2_findings_are_entered():
    rows = _rows("3 Release 2 review")
    assert [row[0] for row in rows] == [str(number) for number in range(FINDINGS + 1, RELEASE_2_FINDINGS + 1)]
    for row in rows:
        assert len(row) == 5 and all(row)
        assert row[2] in ("high", "medium", "low", "high, held in part")


def test_every_finding_names_a_test_run_or_release():
    for row in _rows("1 Plan review") + _rows("3 Release 2 review"):
        cover = row[4]
        assert re.search(r"tests/\w+\.py|Release \d|CI time", cover), row[0]


def test_named_test_files_exist():
    text = REVIEW.read_text()
    named = set(re.findall(r"tests/[\w/]+\.py", text))
    assert named
    missing = sorted(path for path in named if not (ROOT / path).is_file())
    assert not missing


def test_second_review_cases_are_entered():
    rows = _rows("2 Second review")
    assert [row[0] for row in rows] == ["1", "2", "3", "4", "5"]


def test_release_3_findings_are_entered():
    rows = _rows("5 Release 3 review")
    assert [row[0] for row in rows] == [str(number) for number in range(21, RELEASE_3_FINDINGS + 1)]
    for row in rows:
        assert len(row) == 5 and all(row)
        assert row[2] in ("high", "medium", "low")
        assert re.search(r"tests/\w+\.py|Release \d|CI time", row[4]), row[0]


def test_layout_review_findings_are_entered():
    rows = _rows("6 Review of the vco_gm layout")
    assert [row[0] for row in rows] == [str(number) for number in range(RELEASE_3_FINDINGS + 1, LAYOUT_FINDINGS + 1)]
    for row in rows:
        assert len(row) == 5 and all(row)
        assert row[2] in ("high", "medium", "low")
        assert re.search(r"tests/\w+\.py", row[4]), row[0]
