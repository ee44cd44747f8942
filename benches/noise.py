# ----------------------------------------------------------------------------
# noise.py : worst integrated noise of the eight codes
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

CODES = range(8)


def read_total(path):
    """Integrated noise in V rms from a wrdata file of onoise_total.

    The totals plot has no scale, so wrdata writes the total twice on its
    one line.
    """
    table = measure.read_columns(path, count=2)
    if table.shape[0] != 1:
        raise measure.MeasureError(f"{path} has {table.shape[0]} lines, one total expected")
    scale, total = table[0]
    if scale != total:
        raise measure.MeasureError(f"{path}: the scale {scale:g} differs from the total {total:g}")
    if not total > 0:
        raise measure.MeasureError(f"{path}: the total {total:g} is not positive")
    return float(total)


def worst_totals(folder):
    """(code, total) of the noisiest code at the outputs and at the capacitors."""
    outputs = [read_total(folder / f"total{code}.txt") for code in CODES]
    holds = [read_total(folder / f"total_hold{code}.txt") for code in CODES]
    return measure.worst(outputs, "max"), measure.worst(holds, "max")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (_, output), (_, hold) = worst_totals(folder)
    print(f"vn_uvrms = {output * 1e6:.3f}")
    print(f"vn_hold_uvrms = {hold * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"noise.py: {error}")
