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


def opened_poles(gain):
    """Right-half-plane poles of the stage with cmo and cmi apart.

    A second common-mode path stays closed there: output, Rf, summing nodes,
    the stage-1 tail's output conductance and stage 1 again. It is positive,
    and the loop gain at the break is the CMFB path over one minus that
    path's gain L. L is the only part that can turn the low-frequency loop
    gain negative, and it does so exactly when L exceeds one, which is when
    the opened stage has one real right-half-plane pole.
    """
    return 1 if gain[0].real < 0 else 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins, crossovers = [], []
    for code in CODES:
        freq, gain = loopgain.single(folder / f"cmfb_voltage{code}.txt", folder / f"cmfb_current{code}.txt")
        margins.append(measure.phase_margin(freq, gain, unstable_poles=opened_poles(gain)))
        crossovers.append(measure.crossover(freq, gain))
        print(f"pm_code{code}_deg = {margins[-1]:.2f}")
        print(f"fu_code{code}_mhz = {crossovers[-1] / 1e6:.3f}")
    code, margin = measure.worst(margins, "min")
    print(f"worst_code = {code}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cmfb.py: {error}")
