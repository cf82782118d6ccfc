# ==============================================================================
# test_logic.py : tests of the calibration logic benches
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(*command):
    return subprocess.run(
        [str(part) for part in command],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


# ------------------------------------------------------------------------------
# Closed-loop bench around the model and reset test
# ------------------------------------------------------------------------------

def test_logic_bench_passes():
    result = run("bash", "tb/run_logic.sh")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["table_checks"] == 264
    assert found["table_failures"] == 0
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert result.stdout.rstrip().splitlines()[-3:] == [
        "table_failures = 0",
        "failures = 0",
        "unknown_outputs = 0",
    ]


# ------------------------------------------------------------------------------
# Code pick from a table
# ------------------------------------------------------------------------------

def test_linear_table_picks_code_13():
    # Code 13 runs at 4.005 GHz and counts 500.6, nearer 500 than codes 12 and 14
    result = run("bash", "tb/pick_code.sh", CASES / "logic_table_linear.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code"] == 13
    assert 498 <= found["count"] <= 503


@pytest.mark.parametrize("name", ["logic_table_garbled.txt", "logic_table_short.txt",
                                  "logic_table_missing.txt"])
def test_bad_table_fails(name):
    result = run("bash", "tb/pick_code.sh", CASES / name)
    assert result.returncode != 0
    assert "pick_code:" in result.stderr
    assert "code =" not in result.stdout
