import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.layout_rule_cases import CASES, TIE, write, write_case, write_placed
from trimsar.layout_rules import LayoutError, check

ROOT = Path(__file__).resolve().parents[1]


def run(*paths):
    return subprocess.run([sys.executable, "-m", "trimsar.layout_rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# MEASURED CASES
@pytest.mark.parametrize("name", sorted(CASES))
def test_case_gives_exactly_the_expected_violations(tmp_path, name):
    case = CASES[name]
    _, violations, _ = check(write_case(tmp_path / f"{name}.gds", case))
    assert len(violations) == len(case.expected), violations
    for violation, (rule, layer, value, x, y) in zip(violations, case.expected):
        assert (violation.rule, violation.layer) == (rule, layer)
        if value is None:
            assert violation.value is None
        else:
            assert violation.value == pytest.approx(value, abs=1e-3)
        if x is not None:
            assert violation.x == pytest.approx(x, abs=1e-3)
        if y is not None:
            assert violation.y == pytest.approx(y, abs=1e-3)


def test_placed_cells_are_flattened(tmp_path):
    name, violations, _ = check(write_placed(tmp_path / "placed.gds"))
    assert name == "placed"
    assert [(violation.rule, violation.layer) for violation in violations] == [("M2.e", "Metal2")]
    assert violations[0].value == pytest.approx(0.23, abs=1e-3)
    assert (violations[0].x, violations[0].y) == pytest.approx((2.75, 0.515), abs=1e-3)


def test_limits_are_the_kit_values_in_um(tmp_path):
    _, violations, _ = check(write_case(tmp_path / "m2.gds", CASES["M2.e_space_below"]))
    assert violations[0].limit == 0.24
    _, violations, _ = check(write_case(tmp_path / "m1.gds", CASES["M1.f_space_below"]))
    assert violations[0].limit == 0.6
    _, violations, _ = check(write_case(tmp_path / "tm2.gds", CASES["TM2.bR_space_below"]))
    assert violations[0].limit == 5.0
    _, violations, _ = check(write_case(tmp_path / "lu.gds", CASES["LU.b_beside_above"]))
    assert violations[0].limit == 20.0


def test_summary_names_the_absent_layers(tmp_path):
    _, _, summaries = check(write_case(tmp_path / "m1.gds", CASES["M1.e_space_below"]))
    notes = {summary.rule: summary.note for summary in summaries}
    assert notes["TM2.bR"] == "nothing to measure, the cell holds no TopMetal2"
    assert notes["LU.b"] == "nothing to measure, the cell holds no N+Activ in PWell"
    assert notes["M1.f"] == "nothing to measure, no Metal1 line is wider than 10 um"
    assert notes["M1.e"] == ""
    assert [len(summary.violations) for summary in summaries if summary.rule == "M1.e"] == [1]


@pytest.mark.parametrize("name", ["LU.b_inside_nwell", "LU.b_under_pwell_block", "LU.b_nsd_block_is_no_nplus", None])
def test_no_nplus_in_pwell_leaves_nothing_to_measure(tmp_path, name):
    if name is None:
        path = write(tmp_path / "tie.gds", TIE)
    else:
        path = write_case(tmp_path / "case.gds", CASES[name])
    _, violations, summaries = check(path)
    assert violations == []
    assert summaries[0].rule == "LU.b"
    assert summaries[0].note == "nothing to measure, the cell holds no N+Activ in PWell"


# COMMAND LINE
def test_violation_is_printed_and_fails(tmp_path):
    result = run(write_case(tmp_path / "fail.gds", CASES["M2.e_space_below"]))
    assert result.returncode == 1
    assert "M2.e Metal2 at (5.750, 5.515) um: space 0.230 um, at least 0.24 um" in result.stdout
    assert "summary M2.e Metal2: 1 violation, worst space 0.230 um against at least 0.24 um" in result.stdout
    assert "summary M1.e Metal1: nothing to measure, the cell holds no Metal1" in result.stdout


def test_latchup_violation_is_printed(tmp_path):
    result = run(write_case(tmp_path / "fail.gds", CASES["LU.b_beside_above"]))
    assert result.returncode == 1
    assert "LU.b Activ at (21.100, " in result.stdout
    assert ": 20.100 um from a tie, at most 20 um" in result.stdout
    assert "summary LU.b Activ: 1 violation, worst 20.100 um against at most 20 um" in result.stdout


def test_clean_cell_passes(tmp_path):
    result = run(write_case(tmp_path / "pass.gds", CASES["M2.e_space_above"]),
                 write_case(tmp_path / "tie.gds", CASES["LU.b_beside_below"]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "summary M2.e Metal2: 0 violations" in result.stdout
    assert "summary LU.b Activ: 0 violations" in result.stdout


def test_one_failing_file_of_two_fails(tmp_path):
    result = run(write_case(tmp_path / "pass.gds", CASES["M2.e_space_above"]),
                 write_case(tmp_path / "fail.gds", CASES["M3.e_space_below"]))
    assert result.returncode == 1
    assert "1 with violations" in result.stdout


# FILES THAT CANNOT BE MEASURED
def garbled(tmp_path):
    good = write_case(tmp_path / "good.gds", CASES["M2.e_space_below"]).read_bytes()
    files = {"text.gds": b"this is not a layout\n", "empty.gds": b"", "truncated.gds": good[: len(good) // 2],
             "noise.gds": bytes((index * 97 + 13) % 256 for index in range(4096))}
    for name, content in files.items():
        (tmp_path / name).write_bytes(content)
    return [tmp_path / name for name in files]


def test_garbled_files_fail(tmp_path):
    for path in garbled(tmp_path):
        with pytest.raises(LayoutError, match="not a readable GDS"):
            check(path)
        result = run(path)
        assert result.returncode == 2
        assert f"error: {path}: not a readable GDS" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr


def test_missing_file_among_good_ones_fails(tmp_path):
    result = run(write_case(tmp_path / "pass.gds", CASES["M2.e_space_above"]), tmp_path / "absent.gds")
    assert result.returncode == 2


def test_no_file_given_fails():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_no_top_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="no top cell"):
        check(write(tmp_path / "none.gds", [], cells=()))


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "two.gds", TIE, cells=("left", "right"))
    with pytest.raises(LayoutError, match=r"2 top cells \(left, right\)"):
        check(path)
    assert run(path).returncode == 2
