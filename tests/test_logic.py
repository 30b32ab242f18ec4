# ==============================================================================
# test_logic.py  Icarus testbench runs of frowake_ctrl
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "frowake_cosim.sv", ROOT / "rtl" / "frowake_ctrl.sv"]
BENCH = ROOT / "tests" / "logic" / "tb_frowake.sv"
RUN_TIMEOUT = 600


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("logic") / "tb_frowake.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_frowake", "-o", str(image),
               str(BENCH)] + [str(path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_bench(image, *plusargs):
    command = [tool("vvp"), "-N", str(image)] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT,
                            cwd=image.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def reported(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"no single '{name} =' line in:\n{text}"
    return int(found[0])


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

def test_outputs_known_in_reset(bench):
    text = run_bench(bench, "+test=reset")
    assert reported(text, "reset_unknown_outputs") == 0, text
    assert reported(text, "failures") == 0, text


# ------------------------------------------------------------------------------
# Offset search and bit recovery
# ------------------------------------------------------------------------------

GROUPS = ["search", "vote", "strong", "weak", "phase", "silent", "midreset"]


@pytest.mark.parametrize("group", GROUPS)
def test_group(bench, group):
    text = run_bench(bench, f"+test={group}")
    assert reported(text, "failures") == 0, text


@pytest.mark.xfail(strict=True, reason="a 30 % heavy MSB (41.6 codes) leaves a gap the "
                   "binary search cannot reach, so offsets from 32.1 to 41.6 codes keep "
                   "a residual above 0.5 code")
def test_search_heavy_msb(bench):
    text = run_bench(bench, "+test=search", "+msb_percent=130")
    assert reported(text, "failures") == 0, text


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_ctrl_synthesises_without_latches():
    script = ("read_slang rtl/frowake_ctrl.sv; synth -top frowake_ctrl; "
              "select -assert-none t:$_DLATCH*; select -assert-min 1 t:$_DFF*")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True,
                            text=True, timeout=RUN_TIMEOUT, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
