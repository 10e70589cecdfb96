# ==============================================================================
# test_doc.py    design review table
# ==============================================================================

import re

import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

from conftest import CASES, ROOT

REVIEW   = ROOT / "doc" / "design_review.rst"
COLUMNS  = ["finding", "failing case", "severity", "fix or reason for none", "test or run", "status"]
FINDINGS = ([f"O{n}" for n in range(1, 6)] + [f"L{n}" for n in range(1, 6)] + [f"B{n}" for n in range(1, 6)]
            + ["S1", "S2"] + [f"T{n}" for n in range(1, 6)] + [f"U{n}" for n in range(1, 5)]
            + [f"V{n}" for n in range(1, 6)] + [f"W{n}" for n in range(1, 6)] + [f"X{n}" for n in range(1, 5)]
            + [f"Y{n}" for n in range(1, 4)] + ["Z1", "Z2"] + [f"P{n}" for n in range(1, 8)])
SEVERITY = "Severity is high where the fault would let a wrong chip pass sign-off"


def review_rows(text, root=ROOT):
    """Rows of the review table, refusing any docutils warning and any row that breaks the table's rules."""
    try:
        tree = publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 5})
    except SystemMessage as error:
        raise ValueError(f"review table does not parse: {error}") from error

    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise ValueError(f"expected one table, found {len(tables)}")
    rows = [[entry.astext().strip() for entry in row.findall(nodes.entry)] for row in tables[0].findall(nodes.row)]
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"header {rows[0] if rows else None} is not {COLUMNS}")
    if SEVERITY not in tree.astext():
        raise ValueError("the sentence that defines severity is missing")

    findings = [row[0] for row in rows[1:]]
    if findings != FINDINGS:
        raise ValueError(f"findings {findings} are not {FINDINGS}")

    for finding, *cells in rows[1:]:
        if not all(cells):
            raise ValueError(f"{finding} has an empty cell")
        _, severity, _, covered, status = cells
        if severity not in ("high", "medium", "low"):
            raise ValueError(f"{finding} has severity {severity!r}")
        if status != "shown" and not re.search(r"\bsteps? \d", status):
            raise ValueError(f"{finding} has status {status!r}, neither shown nor a step")
        check_references(finding, covered, root)
    return rows[1:]


def check_references(finding, covered, root):
    """Every named test must exist, and a bare ::name belongs to the file named before it."""
    current = None
    for path, name in re.findall(r"((?:tests|scripts)/\w+\.py)?(?:::(\w+))?", covered):
        if path:
            current = root / path
            if not current.is_file():
                raise ValueError(f"{finding} names {path}, which does not exist")
        if name:
            if current is None:
                raise ValueError(f"{finding} names ::{name} without its file")
            if not re.search(rf"^def {name}\(", current.read_text(), re.MULTILINE):
                raise ValueError(f"{finding} names {current.name}::{name}, which is no test there")


# ------------------------------------------------------------------------------
# The committed table
# ------------------------------------------------------------------------------

def test_review_has_every_finding_once():
    assert [row[0] for row in review_rows(REVIEW.read_text())] == FINDINGS
    assert len(set(FINDINGS)) == 52


def test_shown_findings():
    shown = [row[0] for row in review_rows(REVIEW.read_text()) if row[5] == "shown"]
    assert shown == ["O2", "O4", "O5", "L1", "L5", "B4", "T1", "T5", "U2", "V1", "V4", "V5", "Y3", "P2", "P3", "P4",
                     "P6"]


def test_findings_shown_in_schematic():
    found = [row[0] for row in review_rows(REVIEW.read_text()) if row[5].startswith("shown in schematic")]
    assert found == ["U1", "V2", "W1", "W4", "Y1", "Z1", "Z2", "P1"]


def test_findings_shown_in_part():
    parts = {row[0]: row[5].split(",")[0] for row in review_rows(REVIEW.read_text())
             if " shown" in row[5] and not row[5].startswith("shown")}
    assert parts == {"L2": "input_w_halved shown", "B2": "stage 1 shown", "B3": "stage 1 shown in the study",
                     "S1": "stage 1 shown", "T4": "stage 1 shown", "Y2": "stage 1 shown"}


# ------------------------------------------------------------------------------
# Refused tables
# ------------------------------------------------------------------------------

def edited(old, new):
    text = REVIEW.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def test_short_row_is_refused():
    with pytest.raises(ValueError, match="does not parse"):
        review_rows((CASES / "design_review_short_row.rst").read_text())


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        review_rows((tmp_path / "design_review.rst").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("     - severity\n", "     - weight\n", "header"),
    ("     - high\n     - The build writes", "     - severe\n     - The build writes", "O1 has severity 'severe'"),
    ("     - step 9\n", "     - later\n", "O1 has status 'later'"),
    ("     - step 9\n", "     - \n", "O1 has an empty cell"),
    ("``tests/test_pdk.py::test_nmos_operating_point``", "``tests/test_pdk.py::test_nmos_operating_points``",
     "O4 names test_pdk.py::test_nmos_operating_points"),
    ("``::test_mirror_ratio_is_a_unit_count``", "``tests/test_stage9.py::test_mirror_ratio_is_a_unit_count``",
     "O5 names tests/test_stage9.py"),
    ("   * - Z2\n", "   * - Z3\n", "findings"),
    ("   * - W1\n", "   * - V6\n", "findings"),
    ("   * - T2\n", "   * - T1\n", "findings"),
    ("     - stage 1 shown, stage 2 step 4c\n", "     - stage 1 shown\n", "B2 has status 'stage 1 shown'"),
    ("Severity is high where", "Severity is set where", "severity is missing"),
    ("\n.. list-table::", "\n.. list-table:: first\n\n   * - a\n\n.. list-table::", "expected one table, found 2"),
])
def test_broken_table_is_refused(old, new, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        review_rows(edited(old, new))


def test_bare_name_without_file_is_refused():
    with pytest.raises(ValueError, match="names ::test_s1p_rises_with_inp without its file"):
        check_references("S1", "``::test_s1p_rises_with_inp``", ROOT)
