# ==============================================================================
# streams.py  Comparator decision streams for the logic testbench
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import command, receiver

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic" / "model_tt.json"
SEED = 7
ALIGNMENTS = 8
WORDS_PER_ALIGNMENT = 4
RANDOM_ONSETS = 32
AMPLITUDES = {"20mv": 0.020, "300mv": 0.300}


def load(path):
    """A Receiver from the parameters and baseband transfer that model.bench wrote."""
    try:
        record = json.loads(Path(path).read_text())
        values = record["parameters"]
        detector = receiver.Detector(ideality=values["ideality"], efficiency=values["efficiency"],
                                     vt=values["vt_v"], sink=values["sink_a"], ce=values["ce_f"],
                                     cf=values["cf_f"], rf=values["rf_ohm"])
        load = record["load"]
        baseband = receiver.Baseband(1e-3 * np.array(load["inputs_mv"]), 1e-3 * np.array(load["outputs_mv"]),
                                     1e-12 * np.array(load["current_pa"], dtype=float),
                                     values["bb_capacitance_f"], values["gate_high_f"],
                                     values["gate_low_f"])
        return receiver.Receiver(detector=detector, baseband=baseband, threshold=values["threshold_v"],
                                 offset=values["offset_v"], noise=values["noise_v"], gain=values["bb_gain"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read model parameters from {path}: {error}") from error


def frames(model, vpeak, rng, clock_s=receiver.CLOCK_S, words=None):
    """Sent bits, the model's strobed bits and the decisions of each frame.

    Given words are each sent at every clock alignment, with no random onsets.
    """
    if words is None:
        alignments = np.repeat(np.arange(ALIGNMENTS) * clock_s / ALIGNMENTS, WORDS_PER_ALIGNMENT)
        onsets = np.concatenate([alignments, rng.uniform(0, clock_s, RANDOM_ONSETS)])
        sent = receiver.draw_words(rng, len(onsets))
    else:
        onsets = np.tile(np.arange(ALIGNMENTS) * clock_s / ALIGNMENTS, len(words))
        sent = np.repeat(np.array([receiver.sent_bits(word) for word in words], dtype=bool),
                         ALIGNMENTS, axis=0)
    clocks = receiver.frame_clocks(receiver.idle_bits(clock_s), clock_s)
    decisions = model.decisions(sent, onsets, vpeak, clocks, model.offset, rng, clock_s)
    strobes, bits = receiver.recover(decisions)
    recovered = receiver.strobed_bits(strobes, bits)
    for row in range(len(onsets)):
        yield ("".join("1" if bit else "0" for bit in sent[row]), recovered[row] or "-",
               "".join("1" if bit else "0" for bit in decisions[row]), onsets[row])


def write(model, path, source, clock_s=receiver.CLOCK_S, amplitudes=AMPLITUDES, words=None):
    """A stream file of every amplitude, one frame a line."""
    rng = np.random.default_rng(SEED)
    lines = [f"# Comparator decisions from model.streams (seed {SEED}), parameters {source}",
             "# frame SENT MODEL DECISIONS, one decision per clock"]
    if clock_s != receiver.CLOCK_S:
        lines.append(f"# host clock period {1e9 * clock_s:.3f} ns")
    for name, vpeak in amplitudes.items():
        if words is None:
            lines.append(f"# {name}: {ALIGNMENTS} clock alignments of {WORDS_PER_ALIGNMENT} words, "
                         f"then {RANDOM_ONSETS} random onsets")
        else:
            lines.append(f"# {name}: {len(words)} given words at {ALIGNMENTS} clock alignments each")
        for sent, recovered, decisions, onset in frames(model, vpeak, rng, clock_s, words):
            lines.append(f"frame {sent} {recovered} {decisions}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.streams")
    parser.add_argument("--params", default=str(PARAMETERS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    write(load(args.params), args.out, Path(args.params).name)
    return 0


if __name__ == "__main__":
    sys.exit(command(main, "model.streams"))
