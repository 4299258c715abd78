"""Known answers for the controller's reset test (benches/logic_reset.sv and its runner)."""

import os
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_ctrl.sv"
RUNNER = ROOT / "benches" / "logic_reset.sh"


def run_bench(tmp_path, rtl_text):
    """Builds and runs the reset test on a copy of the controller; returns the make process."""
    source = tmp_path / "sar_ctrl.sv"
    source.write_text(rtl_text)
    return subprocess.run(
        ["make", "-s", "logic_reset", f"RTL_SRC={source}", f"RTL_BUILD={tmp_path / 'build'}"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def figure(stdout):
    found = re.findall(r"^unknown_outputs = (\d+)$", stdout, re.M)
    assert len(found) == 1, stdout
    return int(found[0])


def without_line(text, line):
    assert text.count(line) == 1
    return text.replace(line, "")


def test_the_controller_as_written_has_no_unknown_output(tmp_path):
    result = run_bench(tmp_path, RTL.read_text())
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0


def test_dout_left_out_of_reset_counts_its_ten_bits_in_each_of_four_cases(tmp_path):
    text = RTL.read_text()
    for half in ("4:0", "9:5"):
        reset = f"if (!arst_n) dout_q[{half}] <= 5'd0;"
        assert text.count(reset) == 1
        text = text.replace(reset, f"if (!arst_n) dout_q[{half}] <= dout_q[{half}];")
    result = run_bench(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 40


def test_tout_left_out_of_reset_counts_one_bit_in_each_case(tmp_path):
    result = run_bench(tmp_path, without_line(RTL.read_text(), "      tout_q <= 1'b0;\n"))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 4


def test_a_controller_that_does_not_compile_gives_no_figure(tmp_path):
    result = run_bench(tmp_path, RTL.read_text().replace("endmodule", ""))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def fake_simulator(tmp_path, body):
    path = tmp_path / "fake_vvp"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    image = tmp_path / "bench.vvp"
    image.write_text("image\n")
    return str(path), str(image)


def run_runner(tmp_path, body, image=None):
    simulator, built = fake_simulator(tmp_path, body)
    return subprocess.run(
        ["sh", str(RUNNER), simulator, image or built, str(tmp_path / "log" / "logic_reset.log")],
        capture_output=True, text=True, timeout=60,
    )


def test_runner_passes_a_clean_count(tmp_path):
    result = run_runner(tmp_path, "echo 'case 0: ...'\necho 'unknown_outputs = 7'\n")
    assert result.returncode == 0
    assert figure(result.stdout) == 7


@pytest.mark.parametrize("body", [
    "echo 'unknown_outputs = 0'\nexit 1\n",                        # crashed after printing
    "echo 'FATAL: logic_reset.sv:90: case 0 took 12 samples'\necho 'unknown_outputs = 0'\n",
    "echo 'case 0: ...'\n",                                         # stopped before the figure
    "echo 'unknown_outputs = many'\n",                              # garbled
    "echo 'unknown_outputs = 0'\necho 'unknown_outputs = 0'\n",     # printed twice
    "echo 'unknown_outputs = -3'\n",
])
def test_runner_fails_without_a_figure(tmp_path, body):
    result = run_runner(tmp_path, body)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_runner_fails_on_a_missing_image(tmp_path):
    result = run_runner(tmp_path, "echo 'unknown_outputs = 0'\n", image=str(tmp_path / "absent.vvp"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_runner_fails_on_a_missing_simulator(tmp_path):
    image = tmp_path / "bench.vvp"
    image.write_text("image\n")
    result = subprocess.run(
        ["sh", str(RUNNER), str(tmp_path / "no_vvp"), str(image), str(tmp_path / "logic_reset.log")],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
