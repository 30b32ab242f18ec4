# ==============================================================================
# missrate.py  Word miss rate against carrier amplitude
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import bench, command, streams


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.missrate")
    parser.add_argument("--params", required=True, help="parameters.json of a model bench run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--low-mv", type=float, default=15.0)
    parser.add_argument("--high-mv", type=float, default=30.0)
    parser.add_argument("--step-mv", type=float, default=1.0)
    parser.add_argument("--words", type=int, default=bench.WORDS)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    model = streams.load(args.params)
    corner = json.loads(Path(args.params).read_text()).get("corner", "unknown")
    residual = max(bench.OFFSET_LIMIT, abs(model.offset))
    lines = ["corner,vpeak_mv,words,misses,word_miss_rate"]
    for vpeak_mv in np.arange(args.low_mv, args.high_mv + 0.5 * args.step_mv, args.step_mv):
        rates = bench.miss_rates(model, 1e-3 * vpeak_mv, (residual, -residual), args.words,
                                 jobs=args.jobs)
        worst = max(rates.values())
        lines.append(f"{corner},{vpeak_mv:.1f},{args.words},{worst[1]},{worst[0]:.6g}")
        print(lines[-1], flush=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "model.missrate"))
