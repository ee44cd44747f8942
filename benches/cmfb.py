# ----------------------------------------------------------------------------
# cmfb.py : worst common-mode phase margin over the eight codes
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain
from riecomp import measure

CODES = range(8)

# Right-half-plane poles of the stage with cmo and cmi apart. A second
# common-mode path stays closed there (output, Rf, summing nodes, the
# stage-1 tail's output conductance, stage 1 again). It is positive with a
# gain above one, so the loop gain at the break starts near -180 degrees.
# The count is the circuit's and is never read from the gain, because a
# swapped error-pair input negates the gain and must fail.
OPENED_POLES = 1


def figures(folder):
    """Phase margin and crossover of each code's loop gain, as two lists."""
    margins, crossovers = [], []
    for code in CODES:
        freq, gain = loopgain.single(folder / f"cmfb_voltage{code}.txt", folder / f"cmfb_current{code}.txt")
        margins.append(measure.phase_margin(freq, gain, unstable_poles=OPENED_POLES))
        crossovers.append(measure.crossover(freq, gain))
    return margins, crossovers


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins, crossovers = figures(folder)
    for code in CODES:
        print(f"pm_code{code}_deg = {margins[code]:.2f}")
        print(f"fu_code{code}_mhz = {crossovers[code] / 1e6:.3f}")
    code, margin = measure.worst(margins, "min")
    print(f"worst_code = {code}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cmfb.py: {error}")
