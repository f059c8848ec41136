"""Control logic script tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"


# Result lines

def test_counts_are_read_from_the_result_line():
    log = "bench: mode 00 to 01\n  bench result: 3 failures in 120 checks\nfinish called\n"
    assert logic.figure(log, "failures") == 3
    assert logic.figure("reset result: 0 unknowns in 45 checks\n", "unknowns") == 0


@pytest.mark.parametrize("log", [
    "",
    "bench: mode 00 to 01\nbench stopped by its watchdog at 10.000 us\n",
    "bench result: three failures in 120 checks\n",
    "bench result: -1 failures in 120 checks\n",
    "bench result: 3 failures in 0 checks\n",
    "bench result: 3 failures\n",
    "bench result: 0 failures in 120 checks\nbench result: 4 failures in 120 checks\n",
    "reset result: 0 unknowns in 45 checks\n",
])
def test_missing_or_garbled_result_fails(log):
    with pytest.raises(logic.LogicError):
        logic.figure(log, "failures")


# Whole script on stand-in sources

def stand_in(root, bench_line, reset_line):
    """Write a source tree whose benches print the given lines."""
    (root / "rtl" / "bench").mkdir(parents=True)
    (root / "rtl" / "ia_ctrl.sv").write_text("module ia_ctrl; endmodule\n")
    (root / "rtl" / "bench" / "ia_ctrl_reference.sv").write_text("module ia_ctrl_reference; endmodule\n")
    for name, line in (("ia_ctrl_bench", bench_line), ("ia_ctrl_reset", reset_line)):
        body = f'initial begin $display("{line}"); $finish; end' if line else "initial $finish;"
        (root / "rtl" / "bench" / f"{name}.sv").write_text(f"module {name}; {body} endmodule\n")


def run_script(root, tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")}
    return subprocess.run([sys.executable, str(SCRIPT), "--root", str(root)], capture_output=True, text=True,
                          env=environment)


def test_script_prints_both_figures(tmp_path):
    stand_in(tmp_path / "tree", "bench result: 2 failures in 10 checks", "reset result: 1 unknowns in 7 checks")
    done = run_script(tmp_path / "tree", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 2" in lines
    assert "unknowns = 1" in lines


def test_script_fails_without_a_result_line(tmp_path):
    stand_in(tmp_path / "tree", "", "reset result: 0 unknowns in 7 checks")
    done = run_script(tmp_path / "tree", tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_script_fails_on_a_compile_error(tmp_path):
    stand_in(tmp_path / "tree", "bench result: 0 failures in 10 checks", "reset result: 0 unknowns in 7 checks")
    (tmp_path / "tree" / "rtl" / "ia_ctrl.sv").write_text("module ia_ctrl; this is not verilog endmodule\n")
    done = run_script(tmp_path / "tree", tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "unknowns =" not in done.stdout


def test_script_fails_on_a_missing_source(tmp_path):
    (tmp_path / "empty").mkdir()
    done = run_script(tmp_path / "empty", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
