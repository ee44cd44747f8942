# ----------------------------------------------------------------------------
# powerdown.py : power-down current and wake-up, worst code
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

CODES   = (0, 7)
VECTORS = ["vdd", "en", "source", "outp", "outn", "holdp", "holdn", "supply", "reference"]

READ_BEGIN     = 4.0e-6   # s after en falls, supply current window
READ_END       = 4.9e-6
HELD_SPAN      = 0.5e-6   # s before en falls, held output
OFF_SETTLE     = 2e-6     # s after en falls, start of the output range
BAND           = 1e-3     # of the held output, wake-up
QUIET          = 1e-6     # s inside the band before the record ends
EN_LOW         = 0.1      # of vdd, highest en in the current window
GAIN           = 2.0
HELD_TOLERANCE = 0.05     # of the expected held output


def mean(time, value, begin, end):
    """Time average from begin to end, trapezoidal over the record's own points."""
    return measure.charge(time, value, begin, end) / (end - begin)


def enable_edges(time, en, supply):
    """(fall, rise) of en through half the supply. en must be high from the
    start, fall once and rise once."""
    windows = measure.track_windows(time, en, supply / 2)
    if len(windows) != 2 or windows[0][0] != time[0] or windows[1][1] != time[-1]:
        raise measure.MeasureError(
            f"en must be high from the start, low once and high again to the end, not {windows}")
    return windows[0][1], windows[1][0]


def wake_time(time, output, held, rise):
    """Time from rise after which output stays within BAND of held."""
    after = time >= rise
    errors = output[after] - held
    times = time[after]
    limit = BAND * abs(held)
    if abs(errors[0]) <= limit:
        raise measure.MeasureError("the output is already at its held level when en rises")
    if abs(errors[-1]) > limit:
        raise measure.MeasureError(f"the output is not back at {held:.6g} V at the end of the record")
    crossing = measure.band_entry(times, errors, limit)
    if time[-1] - crossing < QUIET:
        raise measure.MeasureError(
            f"the output enters the band at {crossing:g} s, less than {QUIET:g} s before the record ends")
    return float(crossing - rise)


def read_code(path):
    """Figures of one code's record, in SI units."""
    time, vectors = measure.read_vectors(path, VECTORS)
    supply = float(np.mean(vectors["vdd"]))
    if supply <= 0:
        raise measure.MeasureError(f"{path}: vdd is {supply:g} V")
    fall, rise = enable_edges(time, vectors["en"], supply)
    if fall + READ_END > rise:
        raise measure.MeasureError(
            f"{path}: en rises at {rise:g} s, before the current window ends at {fall + READ_END:g} s")

    # held output and its expected level
    output = vectors["holdp"] - vectors["holdn"]
    held = mean(time, output, fall - HELD_SPAN, fall)
    expected = GAIN * mean(time, vectors["source"], fall - HELD_SPAN, fall)
    if expected == 0 or abs(held - expected) > HELD_TOLERANCE * abs(expected):
        raise measure.MeasureError(
            f"{path}: the held output is {held:.6g} V, not within {HELD_TOLERANCE:.0%} of {expected:.6g} V")

    # supply current and en in the window
    begin, end = fall + READ_BEGIN, fall + READ_END
    current = mean(time, vectors["supply"] + vectors["reference"], begin, end)
    inside = (time >= begin) & (time <= end)
    enable = float(np.max(vectors["en"][inside]))
    if enable >= EN_LOW * supply:
        raise measure.MeasureError(
            f"{path}: en reaches {enable:.4g} V in the current window, not below {EN_LOW:.0%} of vdd")

    # outputs while off
    off = (time >= fall + OFF_SETTLE) & (time <= rise)
    if np.count_nonzero(off) < 2:
        raise measure.MeasureError(f"{path}: en is low for less than {OFF_SETTLE:g} s")
    outputs = np.concatenate([vectors["outp"][off], vectors["outn"][off]])

    return {"current": current, "wake": wake_time(time, output, held, rise),
            "low": float(outputs.min()), "high": float(outputs.max()),
            "held": held, "expected": expected, "enable": enable}


def figures(folder):
    """Printed figures, each the worse of the two codes."""
    codes = [read_code(Path(folder) / f"powerdown_code{code}.txt") for code in CODES]

    def worst(key, sense):
        return measure.worst([reading[key] for reading in codes], sense)[1]

    index, _ = measure.worst([abs(reading["held"] / reading["expected"] - 1) for reading in codes], "max")
    return {"idd_pd_ua": worst("current", "max") * 1e6,
            "wake_ns": worst("wake", "max") * 1e9,
            "out_off_low_v": worst("low", "min"),
            "out_off_high_v": worst("high", "max"),
            "held_v": codes[index]["held"],
            "en_read_v": worst("enable", "max")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"powerdown.py: {error}")
