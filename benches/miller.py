# ----------------------------------------------------------------------------
# miller.py : Miller capacitance of every trim code
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain
from riecomp import measure

CODES    = range(8)
BAND     = (20e3, 1e6)   # Hz, well below p2 at every corner and code
FLATNESS = 2e-3          # largest spread of a code's ratio over the band


# ----------------------------------------------------------------------------
# Capacitance from the loop gain
# ----------------------------------------------------------------------------

def integrator(freq, gain, band=BAND):
    """Im(1/T) / (2 pi f) over the band, which is Cc / (beta gm1) for a
    two-pole loop gain at any frequency well below p2."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than 3 frequencies lie in {band[0]:g} to {band[1]:g} Hz")
    if np.any(gain[inside] == 0):
        raise measure.MeasureError("the loop gain is zero in the band")
    slope = np.imag(1 / gain[inside]) / (2 * math.pi * freq[inside])
    if np.any(slope <= 0):
        raise measure.MeasureError("the loop gain does not lag like an integrator in the band")
    return slope


def relative_miller(freq, gains, band=BAND, flatness=FLATNESS):
    """Cc(code) / Cc(0) for the loop gains of codes 0 to 7 on one grid.

    Each ratio is the mean over the band, and one that moves by more than
    flatness across the band means the band is not below p2, so it raises.
    """
    if len(gains) != len(CODES):
        raise measure.MeasureError(f"{len(gains)} loop gains, {len(CODES)} codes expected")
    reference = integrator(freq, gains[0], band)
    ratios = []
    for code, gain in enumerate(gains):
        ratio = integrator(freq, gain, band) / reference
        if ratio.max() / ratio.min() - 1 > flatness:
            raise measure.MeasureError(
                f"Cc({code})/Cc(0) moves from {ratio.min():.4f} to {ratio.max():.4f} across the band")
        ratios.append(float(ratio.mean()))
    return ratios


# ----------------------------------------------------------------------------
# Linearity of the bank
# ----------------------------------------------------------------------------

def linearity(ratios):
    """Span, steps, end-point DNL and INL in LSB, and the worst of each."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (len(CODES),) or not np.all(np.isfinite(ratios)):
        raise measure.MeasureError(f"{len(CODES)} finite ratios are needed, not {ratios.tolist()}")
    if ratios[-1] <= ratios[0]:
        raise measure.MeasureError(f"Cc(7) is not above Cc(0): {ratios.tolist()}")

    steps = np.diff(ratios)
    lsb = (ratios[-1] - ratios[0]) / (len(ratios) - 1)
    dnl = steps / lsb - 1
    inl = (ratios - ratios[0]) / lsb - np.arange(len(ratios))
    dnl_step, _ = measure.worst(np.abs(dnl), "max")
    inl_code, _ = measure.worst(np.abs(inl), "max")
    relative_step, largest = measure.worst(ratios[1:] / ratios[:-1], "max")
    return {
        "span":          float(ratios[-1] / ratios[0]),
        "lsb":           float(lsb),
        "dnl":           dnl.tolist(),
        "inl":           inl.tolist(),
        "dnl_step":      dnl_step,
        "dnl_lsb":       float(abs(dnl[dnl_step])),
        "inl_code":      inl_code,
        "inl_lsb":       float(abs(inl[inl_code])),
        "step_max":      largest,
        "step_max_code": relative_step,
        "nonmonotonic":  int(np.count_nonzero(steps <= 0)),
    }


def read_gains(folder):
    freq, gains = None, []
    for code in CODES:
        grid, gain = loopgain.paired(folder / f"miller_voltage{code}.txt",
                                     folder / f"miller_current{code}.txt", "differential")
        if freq is None:
            freq = grid
        elif grid.shape != freq.shape or not np.allclose(grid, freq, rtol=1e-9, atol=0):
            raise measure.MeasureError(f"code {code} has another frequency grid than code 0")
        gains.append(gain)
    return freq, gains


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios = relative_miller(*read_gains(folder))
    found = linearity(ratios)

    for code in CODES:
        print(f"cc_code{code}_rel = {ratios[code]:.5f}")
    for code in CODES[:-1]:
        print(f"dnl_step{code}_lsb = {found['dnl'][code]:.4f}")
    print(f"lsb_rel = {found['lsb']:.5f}")
    print(f"dnl_worst_step = {found['dnl_step']}")
    print(f"dnl_lsb = {found['dnl_lsb']:.4f}")
    print(f"inl_worst_code = {found['inl_code']}")
    print(f"inl_lsb = {found['inl_lsb']:.4f}")
    print(f"step_max_code = {found['step_max_code']}")
    print(f"step_max = {found['step_max']:.5f}")
    print(f"nonmonotonic_steps = {found['nonmonotonic']}")
    print(f"span = {found['span']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"miller.py: {error}")
