# ==============================================================================
# blocks.py  Block runs that give the receiver model its parameters
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from frowake import measure
from frowake.post import read_params, spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAF_CELLS = ("fw_bias", "fw_det", "fw_bb", "fw_cmp")
RUN_TIMEOUT = 3600

# ngspice goes on after some of these, so its exit status alone is not enough
FAILURES = ("timestep too small", "error", "fatal", "aborted", "doanalyses",
            "singular matrix", "no such vector", "not found")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(bench, header, netlist, params=None):
    """A bench deck with the corner's header and netlist in place of its own cells."""
    lines = [f"* {bench} for the receiver model",
             f".include {header}",
             f".include {netlist}"]
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    params = dict(params or {})
    for line in body:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = (BENCHES / include.group(1)).resolve()
            if path.stem in LEAF_CELLS:
                continue
            line = f".include {path}"
        setting = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if setting and setting.group(1).lower() in params:
            name = setting.group(1).lower()
            line = f".param {name} = {params.pop(name)}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    if params:
        raise BlockError(f"{bench} has no .param {', '.join(sorted(params))}")
    return "\n".join(lines) + "\n"


def run_text(folder, name, text, outputs=()):
    """Run one deck's text in its own folder and return the folder and ngspice's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    lowered = log.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise BlockError(f"{name} in {folder}: ngspice reported '{failure}'")
    if result.returncode != 0:
        raise BlockError(f"{name} in {folder}: ngspice exited {result.returncode}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BlockError(f"{name} in {folder}: no {output}")
    return folder, log


def run_deck(folder, bench, header, netlist, params=None, outputs=()):
    """Run a bench deck with the corner's header and netlist."""
    return run_text(folder, bench, deck_text(bench, header, netlist, params), outputs)


def printed(log, name):
    """The value of a 'name = number' line that ngspice printed, exactly once."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BlockError(f"expected one '{name} =' line, found {len(found)}")
    return spice_number(found[0])


# ------------------------------------------------------------------------------
# Detector conversion and discharge
# ------------------------------------------------------------------------------

SETTLED_WINDOW = 0.3e-6


def conversion(folder):
    """Carrier amplitude at Qd's base against det - ref, and the discharge slew."""
    folder = Path(folder)
    params = read_params(folder / "run.sp")
    first = spice_number(params["t_first"])
    burst = spice_number(params["t_burst"])
    space = spice_number(params["t_space"])
    stop = spice_number(params["t_stop"])
    columns = measure.read_wrdata(str(folder / "model_det.txt"))
    time = columns[next(iter(columns))]
    difference = [a - b for a, b in zip(measure.column(columns, "det"), measure.column(columns, "ref"))]
    base = measure.column(columns, "xdet.base_d")

    rest = measure.average(time, difference, first - 0.3e-6, first - 0.05e-6)
    level = measure.average(time, measure.column(columns, "det"), first - 0.3e-6, first - 0.05e-6)
    amplitudes, shifts = [], []
    for index in range(4):
        end = first + index * space + burst
        shifts.append(measure.average(time, difference, end - SETTLED_WINDOW, end) - rest)
        amplitudes.append(measure.peak_to_peak(time, base, end - SETTLED_WINDOW, end) / 2)

    # Slew of det in the last discharge, between 80 % and 40 % of its shift.
    # ref is left out, because the baseband's input pair kicks it down by up
    # to 8 mV while det falls, which would slow the measured discharge.
    end = first + 3 * space + burst
    det = measure.column(columns, "det")
    high = measure.fall_time(time, det, end, stop, level + 0.8 * shifts[-1])
    low = measure.fall_time(time, det, end, stop, level + 0.4 * shifts[-1])
    if low <= high:
        raise BlockError("the discharge did not fall from 80 % to 40 % of its shift")
    slew = 0.4 * shifts[-1] / (low - high)
    return {"rest_v": rest, "level_v": level, "vpeak_v": amplitudes, "shift_v": shifts, "slew_v_per_s": slew}


# ------------------------------------------------------------------------------
# Burst through detector and baseband
# ------------------------------------------------------------------------------

def burst(folder):
    folder = Path(folder)
    params = read_params(folder / "run.sp")
    t_on, t_off = spice_number(params["t_on"]), spice_number(params["t_off"])
    columns = measure.read_wrdata(str(folder / "model_burst.txt"))
    time = columns[next(iter(columns))]
    out = [a - b for a, b in zip(measure.column(columns, "out_p"), measure.column(columns, "out_n"))]
    base = measure.column(columns, "xdet.base_d")
    vpeak = measure.peak_to_peak(time, base, t_off - SETTLED_WINDOW, t_off) / 2
    return {"t_on": t_on, "t_off": t_off, "time": time, "out_v": out, "vpeak_v": vpeak}


# ------------------------------------------------------------------------------
# Baseband
# ------------------------------------------------------------------------------

def baseband(folder):
    """Large-signal transfer, output pole and input capacitance of the baseband."""
    folder = Path(folder)
    dc = measure.read_wrdata(str(folder / "model_bb_dc.txt"))
    sweep = dc[next(iter(dc))]
    out = [a - b for a, b in zip(measure.column(dc, "out_p"), measure.column(dc, "out_n"))]
    common = [(a + b) / 2 for a, b in zip(measure.column(dc, "out_p"), measure.column(dc, "out_n"))]
    if len(sweep) < 10 or any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise BlockError("the baseband's dc sweep is not a rising sweep")

    ac = measure.read_wrdata(str(folder / "model_bb_ac.txt"))
    frequency = ac[next(iter(ac))]
    magnitude = measure.column(ac, "out_mag")
    capacitance = measure.column(ac, "in_cap")
    corner = None
    for f0, f1, m0, m1 in zip(frequency, frequency[1:], magnitude, magnitude[1:]):
        target = magnitude[0] / math.sqrt(2)
        if m0 >= target > m1:
            corner = f0 * (f1 / f0) ** (math.log(m0 / target) / math.log(m0 / m1))
            break
    if corner is None:
        raise BlockError("the baseband's response never falls by 3 dB")
    high = [c for f, c in zip(frequency, capacitance) if f >= 30e6]
    low = [c for f, c in zip(frequency, capacitance) if f <= 1e6]
    if not high:
        raise BlockError("no input capacitance above 30 MHz")
    if not low:
        raise BlockError("no input capacitance below 1 MHz")
    return {"input_v": sweep, "output_v": out, "output_common_v": common, "pole_hz": corner,
            "input_cap_f": low[-1], "input_cap_high_f": high[0], "gain": magnitude[0]}


LOAD_INPUTS  = np.linspace(-0.1, 0.4, 201)
LOAD_OUTPUTS = np.linspace(-0.25, 0.75, 81)


def baseband_load(folder):
    """Differential current into the held outputs, one row per output voltage."""
    path = Path(folder) / "model_bb_load.txt"
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    rows, columns = len(LOAD_OUTPUTS), len(LOAD_INPUTS)
    if table.shape != (rows * columns, 2):
        raise BlockError(f"{path} holds {table.shape}, not {rows * columns} rows of two columns")
    inputs = table[:columns, 0]
    if not np.allclose(inputs, LOAD_INPUTS, atol=1e-9) or not np.allclose(table[:, 0], np.tile(inputs, rows)):
        raise BlockError(f"{path} does not hold the expected sweep of det")
    return {"inputs_v": LOAD_INPUTS, "outputs_v": LOAD_OUTPUTS,
            "current_a": table[:, 1].reshape(rows, columns)}


def crossing(inputs, outputs):
    """Input at which a rising transfer crosses zero, which it must do once."""
    found = [x0 - y0 * (x1 - x0) / (y1 - y0)
             for x0, x1, y0, y1 in zip(inputs, inputs[1:], outputs, outputs[1:])
             if (y0 < 0) != (y1 < 0)]
    if len(found) != 1:
        raise BlockError(f"the transfer crosses zero {len(found)} times")
    return found[0]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise(log):
    return {"det_noise_v": 1e-6 * printed(log, "det_noise_uv"),
            "out_noise_v": 1e-6 * printed(log, "out_noise_uv")}


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------
# ngspice's devices are silent in transient, so the comparator's noise is an
# estimate. Its input pair integrates on dp and dn from the moment they leave
# reset until the latch regenerates, and the held .noise run gives the
# input-referred density of that current. An integrate-and-dump window of
# length T weights the density by sinc^2(pi f T), which is a noise bandwidth
# of 1/(2T) for white noise.

START_SHARE = 0.10
END_SHARE   = 0.25
POINTS_PER_DECADE = 2000
LOBES       = 8


def integration_windows(time, clock, integrating, latch):
    """Integration time after each rising clock edge but the first.

    A window starts where the mean of dp and dn rises through a tenth of the
    clock's high level and ends where the mean of rst and set rises through a
    quarter of it, near the threshold of the latch's NMOS pair. Nothing is
    integrated between the clock's edge and the first point, because the
    comparator's own clock inverter turns the tail on about 0.4 ns later.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    high = float(clock.max())
    if high <= 0:
        raise BlockError("the clock never rises")
    edges = measure.rising_edges(time, clock, 0.5 * high)
    if len(edges) < 3:
        raise BlockError(f"{len(edges)} rising clock edges, three or more needed")
    bounds = list(edges[1:]) + [float(time[-1])]
    windows = []
    for edge, bound in zip(edges[1:], bounds[1:]):
        inside = (time >= edge) & (time <= bound)
        starts = measure.rising_edges(time[inside], np.asarray(integrating)[inside], START_SHARE * high)
        if not starts:
            raise BlockError(f"dp and dn never leave reset after the edge at {edge:.4g} s")
        later = inside & (time >= starts[0])
        ends = measure.rising_edges(time[later], np.asarray(latch)[later], END_SHARE * high)
        if not ends:
            raise BlockError(f"the latch never regenerates after the edge at {edge:.4g} s")
        windows.append(float(ends[0] - starts[0]))
    return windows


def comparator_window(folder):
    """Shortest integration window of the clocked comparator, and every window."""
    path = Path(folder) / "model_cmp_window.txt"
    try:
        columns = measure.read_wrdata(str(path))
        time = columns[next(iter(columns))]
        clock = measure.column(columns, "clk")
        dp, dn = measure.column(columns, "xcmp.dp"), measure.column(columns, "xcmp.dn")
        rst, set_ = measure.column(columns, "xcmp.rst"), measure.column(columns, "xcmp.set")
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    integrating = (np.asarray(dp) + np.asarray(dn)) / 2
    latch = (np.asarray(rst) + np.asarray(set_)) / 2
    windows = integration_windows(time, clock, integrating, latch)
    return {"window_s": min(windows), "windows_s": windows}


def window_rms(frequency, density, window):
    """Rms of an input-referred density seen through an integrating window.

    The density is interpolated on a log-log scale. Beyond LOBES lobes of the
    sinc^2 weight its mean, 1 / (2 (pi f T)^2), stands in for the lobes.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BlockError("the noise spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BlockError("the noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BlockError("the noise spectrum's frequencies do not rise from above zero")
    if np.any(density <= 0):
        raise BlockError("the noise spectrum holds a density that is not positive")
    if not window > 0:
        raise BlockError(f"integration window of {window} s")

    decades = math.log10(frequency[-1] / frequency[0])
    grid = np.geomspace(frequency[0], frequency[-1], int(POINTS_PER_DECADE * decades) + 2)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    x = np.pi * grid * window
    weight = np.where(x < LOBES * np.pi, np.sinc(grid * window) ** 2, 0.5 / x ** 2)
    return float(math.sqrt(np.trapezoid(spectrum * weight, grid)))


def comparator_noise(folder, window):
    """Input-referred rms noise of the comparator over its window, an estimate."""
    path = Path(folder) / "model_cmp_noise.txt"
    try:
        columns = measure.read_wrdata(str(path))
        frequency = columns[next(iter(columns))]
        density = measure.column(columns, "inoise_spectrum")
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    return {"rms_v": window_rms(frequency, density, window),
            "density_100mhz_v": float(np.exp(np.interp(math.log(100e6), np.log(frequency),
                                                       np.log(density))))}


# ------------------------------------------------------------------------------
# Detector passives
# ------------------------------------------------------------------------------
# Ce, Cf and Rf are measured alone at the corner, with the sizes that the
# corner's netlist gives them, and the wire loads are added to their nodes.

PASSIVES = {"ce": "xce_d", "cf": "xcf_d", "rf": "xrf_d"}
WIRES = {"ce_f": "cwemit_d", "cf_f": "cwdet"}


def detector_lines(netlist):
    """Device lines of fw_det in a netlist, with continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt fw_det "):
            inside = True
            continue
        if inside and lowered.startswith(".ends"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.split(";")[0].strip())
    if not lines:
        raise BlockError(f"no fw_det in {netlist}")
    return {line.split()[0].lower(): line for line in lines}


def passives_deck(header, netlist):
    devices = detector_lines(netlist)
    lines = ["* passives of the detector for the receiver model", f".include {header}"]
    for name, device in PASSIVES.items():
        if device not in devices:
            raise BlockError(f"fw_det has no {device}")
        fields = devices[device].split()
        sizes = " ".join(field for field in fields if "=" in field)
        model = next(field for field in fields[1:] if "=" not in field and field.lower() in ("rppd", "cap_cmim"))
        if name.startswith("r"):
            lines += [f"v{name} {name} 0 dc 1", f"x{name} {name} 0 0 {model} {sizes}"]
        else:
            lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 {model} {sizes}"]
    lines += [".control", "op", "let rf_ohm = 1/abs(i(vrf))", "print rf_ohm",
              "ac lin 1 1meg 1meg", "let ce_f = abs(imag(i(vce)))/(2*pi*1e6)",
              "let cf_f = abs(imag(i(vcf)))/(2*pi*1e6)", "print ce_f cf_f",
              "rusage time totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passives(folder, header, netlist):
    _, log = run_text(folder, "passives", passives_deck(header, netlist))
    values = {name: printed(log, name) for name in ("rf_ohm", "ce_f", "cf_f")}
    devices = detector_lines(netlist)
    for name, wire in WIRES.items():
        if wire in devices:
            values[name] += spice_number(devices[wire].split()[3])
    return values


# ------------------------------------------------------------------------------
# Calibrated baseband
# ------------------------------------------------------------------------------
# The offset search is repeated statically: each trim bit is set on trial and
# kept while the baseband's output at zero input stays positive, as the
# majority of comparator decisions does in frowake_ctrl. The comparator's own
# offset is nulled with the baseband's by the search, so it is not in the
# residual found here.

def trim_run(folder, header, netlist, vcm, code, centre, threshold):
    """Input sweep and baseband output at one trim code."""
    path, _ = run_deck(folder, "model_trim", header, netlist,
                       {"vcm": f"{vcm:.6f}", "code": str(code), "centre": str(centre),
                        "threshold": str(threshold)}, outputs=("model_trim.txt",))
    columns = measure.read_wrdata(str(path / "model_trim.txt"))
    sweep = columns[next(iter(columns))]
    out = [a - b for a, b in zip(measure.column(columns, "out_p"), measure.column(columns, "out_n"))]
    return sweep, out


def calibrated(folder, header, netlist, vcm):
    """Trim code, residual offset and threshold of the calibrated baseband."""
    folder = Path(folder)
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        sweep, out = trim_run(folder / f"search_{trial}", header, netlist, vcm, trial, 0, 0)
        if float(np.interp(0.0, sweep, out)) > 0:
            code = trial
    offset = crossing(*trim_run(folder / "residual", header, netlist, vcm, code, 1, 0))
    step = crossing(*trim_run(folder / "threshold", header, netlist, vcm, code, 1, 1)) - offset
    return {"trim_code": code, "offset_v": offset, "threshold_v": step}
