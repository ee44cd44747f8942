# ----------------------------------------------------------------------------
# step.py : settling, gain and overshoot of the step bench
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure


def main():
    parser = argparse.ArgumentParser(description="Reads the step bench's record and prints its figures.")
    parser.add_argument("--start", type=float, required=True, help="time of the input step, s")
    parser.add_argument("--record", default=None, help="wrdata file (default: step.txt in $SIGNOFF_DIR)")
    parser.add_argument("--code-record", default=None,
                        help="wrdata file of vdd and the trim bits (default: code.txt beside the record)")
    parser.add_argument("--plot", default=None, help="write a PNG of the step here")
    arguments = parser.parse_args()

    record = Path(arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "step.txt")
    time, output, settle, gain, rise = figures(record, arguments.start)

    code, invalid = read_code(Path(arguments.code_record or record.with_name("code.txt")), arguments.start)

    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"gain = {gain:.5f}")
    print(f"overshoot_pct = {rise * 100:.5f}")
    for index in invalid:
        print(f"trim bit {index} or its complement lies outside {measure.LOGIC_MARGIN:.0%} of its rail")
    print(f"code = {-1 if code is None else code}")

    if arguments.plot:
        plot(time, output, arguments.start, settle, Path(arguments.plot))


def held(record, start):
    """Time, vectors, differential output at the sampling capacitors and
    the level before the step, of a record of v(inp) v(inn) v(outp)
    v(outn) v(holdp) v(holdn) with the step at start."""
    time, vectors = measure.read_vectors(record, ["inp", "inn", "outp", "outn", "holdp", "holdn"])
    output = vectors["holdp"] - vectors["holdn"]

    # The held sample carries the switch's charge injection, so the
    # previous level is read at the OTA outputs.
    before = time <= start
    if not before.any():
        raise measure.MeasureError(f"{record}: the record starts after the step")
    initial = (vectors["outp"] - vectors["outn"])[before][-1]
    return time, vectors, output, initial


def figures(record, start):
    """Settling time, gain from the input pins and overshoot of a record of
    v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn) with the step at start."""
    time, vectors, output, initial = held(record, start)
    source = vectors["inp"] - vectors["inn"]
    before = time <= start
    settle = measure.settling_time(time, output, start, initial=initial)
    rise = measure.overshoot(time, output, start, initial=initial)

    # gain from the input pins
    tail = time >= time[-1] - measure.FINAL_FRACTION * (time[-1] - time[0])
    gain = (output[tail].mean() - initial) / (source[tail].mean() - source[before][-1])
    return time, output, settle, gain, rise


def read_code(record, start):
    """Trim code at the bank's gate ports at the last time point before
    the step, from a record of v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)."""
    names = ["vdd", "t0", "t0b", "t1", "t1b", "t2", "t2b"]
    time, vectors = measure.read_vectors(record, names)
    before = np.flatnonzero(time < start)
    if before.size == 0:
        raise measure.MeasureError(f"{record}: the record starts after the step")
    last = before[-1]
    bits = [vectors[f"t{index}"][last] for index in range(3)]
    complements = [vectors[f"t{index}b"][last] for index in range(3)]
    return measure.trim_code(bits, complements, vectors["vdd"][last])


def plot(time, output, start, settle, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    shown = time >= start - 20e-9
    final = output[-max(1, len(output) // 50):].mean()
    whole.plot((time[shown] - start) * 1e9, output[shown], color="tab:blue")
    whole.set_ylabel("sampled output, V")
    whole.grid(True, alpha=0.3)
    detail.plot((time[shown] - start) * 1e9, (output[shown] - final) * 1e3, color="tab:blue")
    band = 1e-3 * abs(final - output[time <= start][-1]) * 1e3
    detail.axhline(band, color="tab:red", linestyle="--", linewidth=0.8)
    detail.axhline(-band, color="tab:red", linestyle="--", linewidth=0.8)
    detail.axvline(settle * 1e9, color="tab:green", linestyle=":", linewidth=0.8)
    detail.set_ylim(-8 * band, 8 * band)
    detail.set_ylabel("error, mV")
    detail.set_xlabel("time after the input step, ns")
    detail.grid(True, alpha=0.3)
    whole.set_title(f"0.8 V differential step, code 4: settles to 0.1 % in {settle * 1e9:.0f} ns")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"step.py: {error}")
