# ----------------------------------------------------------------------------
# thd.py : THD of the differential output
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure


def main():
    parser = argparse.ArgumentParser(description="Reads the thd bench's record and prints its THD.")
    parser.add_argument("--frequency", type=float, required=True, help="signal frequency, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record to analyse")
    parser.add_argument("--record", default=None, help="wrdata file (default: thd.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    record = Path(arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd.txt")
    time, vectors = measure.read_vectors(record, ["outp", "outn", "holdp", "holdn", "clk"])
    output = vectors["outp"] - vectors["outn"]
    held = vectors["holdp"] - vectors["holdn"]

    thd = measure.thd_db(time, output, arguments.frequency, arguments.periods)
    thd_held = measure.thd_db(time, held, arguments.frequency, arguments.periods)

    # tracking error over the analysed periods, which must lie in one track phase
    begin = time[-1] - arguments.periods / arguments.frequency
    windows = measure.track_windows(time, vectors["clk"], vectors["clk"].max() / 2)
    if not any(start < begin and end >= time[-1] for start, end in windows):
        raise measure.MeasureError("the ADC switch does not track through the analysed periods")
    error = max(measure.largest_difference(time, vectors[f"out{side}"], vectors[f"hold{side}"], begin, time[-1])
                for side in "pn")

    print(f"thd_db = {thd:.3f}")
    print(f"thd_hold_db = {thd_held:.3f}")
    print(f"track_error_mv = {error * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"thd.py: {error}")
