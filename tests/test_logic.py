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
# Decision streams
# ------------------------------------------------------------------------------

DIRECTED = ROOT / "tests" / "cases" / "logic" / "frames_directed.txt"


def frame_lines():
    lines = DIRECTED.read_text().splitlines()
    return lines, [index for index, line in enumerate(lines) if line.startswith("frame ")]


def run_streams(image, path):
    return run_bench(image, "+test=streams", f"+streams={path}")


def test_streams_directed(bench):
    text = run_streams(bench, DIRECTED)
    assert reported(text, "frames") == 6, text
    assert reported(text, "word_misses") == 0, text
    assert reported(text, "model_mismatches") == 0, text
    assert reported(text, "failures") == 0, text


# One frame with a wrong MODEL, one whose SENT the logic cannot match and a
# silent frame that strobes nothing
def test_streams_count_each_disagreement(bench, tmp_path):
    lines, frames = frame_lines()
    keyword, sent, model, decisions = lines[frames[0]].split()
    lines[frames[0]] = " ".join([keyword, sent, model[:-1] + "1", decisions])
    keyword, sent, model, decisions = lines[frames[1]].split()
    lines[frames[1]] = " ".join([keyword, sent[:-1] + "1", model, decisions])
    lines.append("frame 10101111000011110000 - " + "0" * 100)
    path = tmp_path / "disagree.txt"
    path.write_text("\n".join(lines) + "\n")

    text = run_streams(bench, path)
    assert reported(text, "frames") == 7, text
    assert reported(text, "model_mismatches") == 1, text
    assert reported(text, "word_misses") == 2, text
    assert reported(text, "failures") == 3, text


GARBLED = {
    "keyword":   lambda fields: ["frames"] + fields[1:],
    "short":     lambda fields: [fields[0], fields[1][:-1]] + fields[2:],
    "preamble":  lambda fields: [fields[0], "0110" + fields[1][4:]] + fields[2:],
    "model":     lambda fields: fields[:2] + [fields[2] + "x"] + fields[3:],
    "decision":  lambda fields: fields[:3] + [fields[3][:40] + "2" + fields[3][41:]],
    "missing":   lambda fields: fields[:3],
    "extra":     lambda fields: fields + ["0"],
    "lead":      lambda fields: fields[:3] + ["0000011" + fields[3][7:]],
    "tail":      lambda fields: fields[:3] + [fields[3][:-60]],
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_streams_garbled_line_fails(bench, tmp_path, garble):
    lines, frames = frame_lines()
    lines[frames[2]] = " ".join(GARBLED[garble](lines[frames[2]].split()))
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")

    text = run_streams(bench, path)
    assert f"FAIL streams line {frames[2] + 1}:" in text, text
    assert reported(text, "failures") >= 1, text


def test_streams_without_frames_fails(bench, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# no frames\n\n")
    assert reported(run_streams(bench, path), "failures") == 1


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_ctrl_synthesises_without_latches():
    script = ("read_slang rtl/frowake_ctrl.sv; synth -top frowake_ctrl; "
              "select -assert-none t:$_DLATCH*; select -assert-min 1 t:$_DFF*")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True,
                            text=True, timeout=RUN_TIMEOUT, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
