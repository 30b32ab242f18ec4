# ==============================================================================
# post.py  Bench post-processing for signoff runs
# ==============================================================================

import argparse
import os
import re
import sys

from frowake import measure

FAILED_US = 999.0

# Bias outputs at each corner, from the startup bench's own runs (schematic)
EXPECTED_BIAS_UA = {
    "tt":   {"ib_det": 1.00, "ib_vb": 1.00, "ib_bb": 4.00, "ib_dac": 0.50},
    "slow": {"ib_det": 0.85, "ib_vb": 0.85, "ib_bb": 3.40, "ib_dac": 0.50},
    "fast": {"ib_det": 1.25, "ib_vb": 1.25, "ib_bb": 5.00, "ib_dac": 0.50},
}


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_params(path):
    """Plain .param name=value lines of a timing include."""
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                line = line.split(";")[0].strip()
                if not line.lower().startswith(".param"):
                    continue
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                    params[name.lower()] = spice_number(value)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    return params


def need(params, name):
    if name not in params:
        raise measure.MeasureError(f"timing file has no .param {name}")
    return params[name]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(text)


# ------------------------------------------------------------------------------
# Receiver benches
# ------------------------------------------------------------------------------

def receiver(args):
    params = read_params(args.timing)
    columns = measure.read_wrdata(os.path.join(run_folder(), args.waves))
    time = columns[next(iter(columns))]
    strobes = measure.strobed_bits(time, measure.column(columns, "rx_strobe"),
                                   measure.column(columns, "rx_bit"), supply())
    errors, received, decoded = measure.bit_errors(
        strobes, args.pattern, need(params, "t_pattern"), need(params, "t_bit"), need(params, "t_lead"))
    print(f"decoded bits: {' '.join(decoded)} (sent {' '.join(args.pattern)})")
    print(f"bit_errors = {errors}")
    print(f"bits_received = {received}")


# ------------------------------------------------------------------------------
# Start-up bench
# ------------------------------------------------------------------------------

def startup(args):
    columns = measure.read_wrdata(os.path.join(run_folder(), args.waves))
    time = columns[next(iter(columns))]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in EXPECTED_BIAS_UA:
        raise measure.MeasureError(f"no expected bias values for corner {corner!r}")
    vdd = supply()

    reasons = []
    settle = 0.0
    for name, expected in EXPECTED_BIAS_UA[corner].items():
        trace = [1e6 * value for value in measure.column(columns, name)]
        final = measure.final_value(time, trace, args.window)
        reason = measure.check_expected(name, final, expected, 0.30)
        if reason:
            reasons.append(reason)
            continue
        settle = max(settle, measure.settle_time(time, trace, final, 0.01))
        print(f"{name}_final_ua = {final:.4f}")
    if reasons:
        for reason in reasons:
            print(f"bias_settle_us fails because {reason}")
        print(f"bias_settle_us = {FAILED_US}")
    else:
        print(f"bias_settle_us = {1e6 * settle:.2f}")

    levels = [measure.column(columns, f"trim{bit}")[-1] for bit in range(5, -1, -1)]
    code = measure.trim_code(levels, vdd)
    done = measure.rising_edges(time, measure.column(columns, "cal_done"), vdd / 2)
    print(f"trim_code = {code}")
    reason = measure.rail_reason(code)
    if not done:
        reason = "cal_done never rose"
    if reason:
        print(f"cal_done_us fails because {reason}")
        print(f"cal_done_us = {FAILED_US}")
    else:
        print(f"cal_done_us = {1e6 * done[0]:.2f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="frowake.post")
    commands = parser.add_subparsers(dest="command", required=True)
    rx = commands.add_parser("rx")
    rx.add_argument("--pattern", required=True)
    rx.add_argument("--timing", required=True)
    rx.add_argument("--waves", default="rx.txt")
    rx.set_defaults(run=receiver)
    start = commands.add_parser("startup")
    start.add_argument("--waves", default="startup.txt")
    start.add_argument("--window", type=float, default=5e-6)
    start.set_defaults(run=startup)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except measure.MeasureError as error:
        print(f"frowake.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
