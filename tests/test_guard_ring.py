import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "guard_ring.py"

_spec = importlib.util.spec_from_file_location(
    "guard_ring_cases", ROOT / "tests" / "cases" / "guard_ring_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

PASS_ONE = "guard-ring: PASS (1 IND regions ringed)"
FAIL = "guard-ring: FAIL"
AT_ORIGIN = "guard-ring: IND region at (0.000, 72.120): "
AT_RIGHT = "guard-ring: IND region at (250.000, 72.120): "


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout.splitlines()


# GENERATED LAYOUTS

@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """Runs the check on every generated case, all processes started together."""
    folder = tmp_path_factory.mktemp("guard_ring")
    processes = {}
    for name in cases.CASES:
        path = cases.write_case(name, folder / f"{name}.gds")
        processes[name] = subprocess.Popen([sys.executable, str(SCRIPT), str(path)],
                                           stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                           text=True)
    results = {}
    for name, process in processes.items():
        stdout, _ = process.communicate()
        results[name] = (process.returncode, stdout.splitlines())
    return results


@pytest.mark.parametrize("name, code, lines", [
    ("clean", 0, [PASS_ONE]),
    ("at_limit", 0, [PASS_ONE]),
    ("abutting", 0, [PASS_ONE]),
    ("metal2_route", 0, [PASS_ONE]),
    ("activ_gap", 1, [AT_ORIGIN + "no closed p+ ring around it", FAIL]),
    ("under_nwell", 1, [AT_ORIGIN + "no closed p+ ring around it", FAIL]),
    ("beyond_limit", 1, [AT_ORIGIN + "p+ ring lies 10.010 um beyond the keep-out (limit 10 um)",
                         FAIL]),
    ("enters_keep_out", 1, [AT_ORIGIN + "p+ ring enters the keep-out", FAIL]),
    ("no_label", 1, [AT_ORIGIN + "p+ ring is not connected to vss", FAIL]),
    ("vdd_label", 1, [AT_ORIGIN + "p+ ring is not connected to vss", FAIL]),
    ("metal2_no_via", 1, [AT_ORIGIN + "p+ ring is not connected to vss", FAIL]),
    ("ringed_left_first", 1, [AT_RIGHT + "no closed p+ ring around it", FAIL]),
    ("ringed_right_second", 1, [AT_ORIGIN + "no closed p+ ring around it", FAIL]),
    ("no_inductor", 1, [f"guard-ring: no IND region in cell {cases.TOP}", FAIL]),
])
def test_case(verdicts, name, code, lines):
    assert verdicts[name] == (code, lines)


def test_named_cell(tmp_path):
    path = cases.write_case("clean", tmp_path / "clean.gds")
    assert run(path, "--cell", cases.TOP) == (0, [PASS_ONE])


# BAD INPUT

def assert_error(code, lines, text):
    assert code not in (0, 1)
    assert len(lines) == 1
    assert lines[0].startswith("guard-ring: ") and text in lines[0]
    assert "PASS" not in lines[0]


def test_missing_file(tmp_path):
    code, lines = run(tmp_path / "absent.gds")
    assert_error(code, lines, "no such GDS file")


def test_garbled_file(tmp_path):
    path = cases.write_garbled(tmp_path / "garbled.gds")
    code, lines = run(path)
    assert_error(code, lines, "cannot read")


def test_unknown_cell(tmp_path):
    path = cases.write_case("clean", tmp_path / "clean.gds")
    code, lines = run(path, "--cell", "lcvco16_missing")
    assert_error(code, lines, "no cell lcvco16_missing")
