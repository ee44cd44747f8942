# ----------------------------------------------------------------------------
# offset_summary.py : per-sample figures of a mismatch run of the offset deck
# ----------------------------------------------------------------------------
# Reads run.log of every sample folder that `signoff sim ... offset
# --samples N` left, and prints the mean, sigma and worst sample of the
# input offset and of the output common-mode error. A sample whose log has
# no figure stops the script, so a partial run can't pass as a whole one.
import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("vos_mv", "vcm_error_mv")


def read_sample(log):
    text = log.read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if len(found) != 1:
            sys.exit(f"offset_summary.py: {log} holds {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?",
                        default=Path("build/signoff/riecomp.sim.offset/spec/offset"))
    args = parser.parse_args()
    folders = sorted(args.runs.glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"offset_summary.py: no sample folders under {args.runs}")
    samples = {folder.name: read_sample(folder / "run.log") for folder in folders}
    print(f"samples = {len(samples)}")
    for name in FIGURES:
        values = [s[name] for s in samples.values()]
        worst = max(samples, key=lambda k: abs(samples[k][name]))
        print(f"{name}: mean {statistics.fmean(values):.3f}, sigma {statistics.stdev(values):.3f}, "
              f"worst {samples[worst][name]:.3f} in {worst}")


if __name__ == "__main__":
    main()
