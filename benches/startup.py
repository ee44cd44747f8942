# ----------------------------------------------------------------------------
# startup.py : worst errors of the two power-up starts
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

STARTS  = ("low", "high")
SIDES   = ("p", "n")
VECTORS = ["outp", "outn", "holdp", "holdn", "vocm"]
BEGIN   = 4.5e-6         # s, analysed window
END     = 5e-6
ENDING  = 1e-15          # s, largest distance of the last point from END


def read_start(path):
    """(common-mode error, {side: tracking error}, differential output) of one
    start in V. The tracking errors are the largest over the window, the
    others are read at its end."""
    time, vectors = measure.read_vectors(path, VECTORS)
    if abs(time[-1] - END) > ENDING:
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, not at {END:g} s")

    common = abs((vectors["outp"][-1] + vectors["outn"][-1]) / 2 - vectors["vocm"][-1])

    # The simulator's last point lies within rounding of END, on either side
    tracking = {side: measure.largest_difference(time, vectors[f"out{side}"], vectors[f"hold{side}"],
                                                 BEGIN, time[-1])
                for side in SIDES}
    differential = vectors["outp"][-1] - vectors["outn"][-1]
    return float(common), tracking, float(differential)


def figures(folder):
    """Printed figures in mV, the worst taken over both starts and both sides."""
    starts = {start: read_start(folder / f"startup_{start}.txt") for start in STARTS}

    _, common = measure.worst([starts[start][0] for start in STARTS], "max")
    _, tracking = measure.worst([starts[start][1][side] for start in STARTS for side in SIDES], "max")

    result = {"vocm_error_mv": common * 1e3, "track_error_mv": tracking * 1e3}
    for start in STARTS:
        result[f"vdiff_{start}_mv"] = starts[start][2] * 1e3
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup.py: {error}")
