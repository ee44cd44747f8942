# ----------------------------------------------------------------------------
# thd.py : THD and swing of the differential output
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

SWING_LOW  = 1.584    # V differential peak to peak, 1.6 Vpp - 1 %
SWING_HIGH = 1.616    # V, 1.6 Vpp + 1 %
VECTORS    = ["outp", "outn", "holdp", "holdn", "clk"]


def swing(time, value, begin):
    """Peak-to-peak of value over the samples from begin to the end."""
    inside = time >= begin
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than 3 samples from {begin:g} give the swing")
    return float(value[inside].max() - value[inside].min())


def figures(record, frequency, periods):
    """THD at the outputs and the capacitors, tracking error and output
    swing over the last periods periods of a thd bench record."""
    time, vectors = measure.read_vectors(record, VECTORS)
    output = vectors["outp"] - vectors["outn"]
    held = vectors["holdp"] - vectors["holdn"]

    thd = measure.thd_db(time, output, frequency, periods)
    thd_held = measure.thd_db(time, held, frequency, periods)

    # tracking error over the analysed periods, which must lie in one track phase
    begin = time[-1] - periods / frequency
    windows = measure.track_windows(time, vectors["clk"], vectors["clk"].max() / 2)
    if not any(start < begin and end >= time[-1] for start, end in windows):
        raise measure.MeasureError("the ADC switch does not track through the analysed periods")
    error = max(measure.largest_difference(time, vectors[f"out{side}"], vectors[f"hold{side}"], begin, time[-1])
                for side in "pn")

    return {
        "thd_db":         thd,
        "thd_hold_db":    thd_held,
        "track_error_mv": error * 1e3,
        "output_vpp":     swing(time, output, begin),
    }


def check_swing(vpp):
    if not SWING_LOW <= vpp <= SWING_HIGH:
        raise measure.MeasureError(
            f"output swing {vpp:.4f} Vpp lies outside {SWING_LOW} to {SWING_HIGH} Vpp")


def main():
    parser = argparse.ArgumentParser(description="Reads the thd bench's record and prints its THD and swing.")
    parser.add_argument("--frequency", type=float, required=True, help="signal frequency, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record to analyse")
    parser.add_argument("--record", default=None, help="wrdata file (default: thd.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    record = Path(arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd.txt")
    found = figures(record, arguments.frequency, arguments.periods)

    print(f"thd_db = {found['thd_db']:.3f}")
    print(f"thd_hold_db = {found['thd_hold_db']:.3f}")
    print(f"track_error_mv = {found['track_error_mv']:.4f}")
    print(f"output_vpp = {found['output_vpp']:.5f}")

    # A THD taken at the wrong swing is no figure of the row, so the run fails.
    check_swing(found["output_vpp"])


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"thd.py: {error}")
