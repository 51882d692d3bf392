import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "")


def measure(path, *options):
    result = subprocess.run([PYTHON, str(ROOT / "layout/kit_rules.py"), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    assert PYTHON, "PYTHON_EXE names no Python with the klayout module"
    folder = tmp_path_factory.mktemp("kit_rules")
    subprocess.run([PYTHON, str(ROOT / "tests/cases/kit_rules_cases.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("case, far", [("tie_near", False), ("tie_far", True), ("tie_diagonal", True),
                                       ("tie_in_well", True)])
def test_tie_reach(cases, case, far):
    code, figures, _ = measure(cases / f"{case}.gds")
    assert code == 0
    assert figures["lu_b_nplus_um2"] > 0
    assert (figures["lu_b_far_um2"] > 0) == far


def test_far_area_is_the_part_beyond_the_reach(cases):
    _, figures, _ = measure(cases / "tie_far.gds")
    # N+ from x = 4 to 22 um, tie edge at 1 um: 1 um of it lies beyond 21 um
    assert figures["lu_b_far_um2"] == pytest.approx(1.0, abs=0.1)


def test_nplus_inside_a_well_is_not_measured(cases):
    _, figures, _ = measure(cases / "nplus_in_well.gds")
    assert figures["lu_b_nplus_um2"] == 0


@pytest.mark.parametrize("case, rule, errors", [
    ("m2_close", "mx_wide_metal2_errors", 1),
    ("m2_spaced", "mx_wide_metal2_errors", 0),
    ("m2_short_run", "mx_wide_metal2_errors", 0),
    ("m2_not_wide", "mx_wide_metal2_errors", 0),
    ("m1_close", "m1_wide_metal1_errors", 1),
    ("m2_very_wide", "mx_very_wide_metal2_errors", 1),
    ("tm2_close", "tm2_wide_topmetal2_errors", 1),
    ("tm2_short_run", "tm2_wide_topmetal2_errors", 0),
])
def test_wide_line_spacing(cases, case, rule, errors):
    code, figures, _ = measure(cases / f"{case}.gds")
    assert code == 0
    assert figures[rule] == errors
    assert figures["wide_space_errors"] == errors


def test_missing_file_fails(tmp_path):
    assert PYTHON
    code, figures, error = measure(tmp_path / "none.gds")
    assert code == 1 and not figures and "cannot read" in error


def test_two_top_cells_need_a_name(cases):
    code, _, error = measure(cases / "two_tops.gds")
    assert code == 1 and "top cells" in error
    code, figures, _ = measure(cases / "two_tops.gds", "--cell", "one")
    assert code == 0 and figures["wide_space_errors"] == 0
