# ----------------------------------------------------------------------------
# trim_write.py : glitch and recovery of trim writes while tracking
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import thd  # noqa: E402
from riecomp import measure  # noqa: E402

VECTORS     = ["outp", "outn", "holdp", "holdn", "wclk", "wrst",
               "vdd", "t0", "t0b", "t1", "t1b", "t2", "t2b"]
BAND        = 0.8e-3    # V, 0.1 % of the 0.8 V output step
HOLD        = 100e-9    # s, least time in band before the record ends
FIRST_CODE  = 4
SWING_BEGIN = 0.2       # periods, window round both peaks
SWING_END   = 0.8
NEAR        = 0.05      # share of the peak output that places an edge


@dataclass(frozen=True)
class Case:
    name: str
    edge: str           # "clock" or "reset"
    final: int
    at_peak: bool       # positive peak, else falling zero crossing

    @property
    def position(self):
        return "positive peak" if self.at_peak else "falling zero crossing"


CASES = (
    Case("write_peak", "clock", 3, True),
    Case("write_zero", "clock", 3, False),
    Case("reset_peak", "reset", 7, True),
    Case("reset_zero", "reset", 7, False),
)
REFERENCES = sorted({case.final for case in CASES})


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read(path):
    """Time and vectors of one run's record."""
    return measure.read_vectors(path, VECTORS)


def code_at(time, vectors, instant, name):
    """Trim code at the bank's gate ports at the last sample at or before instant."""
    before = np.flatnonzero(time <= instant)
    if before.size == 0:
        raise measure.MeasureError(f"{name}: the record starts after {instant:g}")
    last = before[-1]
    bits = [vectors[f"t{index}"][last] for index in range(3)]
    complements = [vectors[f"t{index}b"][last] for index in range(3)]
    code, invalid = measure.trim_code(bits, complements, vectors["vdd"][last])
    if code is None:
        raise measure.MeasureError(
            f"{name}: trim bits {invalid} read as neither level at {instant:g}")
    return code


def edges(time, vectors):
    """Rising edges of the register's clock and falling edges of its reset,
    each at half the supply."""
    threshold = 0.5 * float(np.median(vectors["vdd"]))
    clock = measure.track_windows(time, vectors["wclk"], threshold)
    reset = measure.track_windows(time, vectors["wrst"], threshold)
    rising = [begin for begin, _ in clock if begin > time[0]]
    falling = [end for _, end in reset if end < time[-1]]
    return rising, falling


def event(time, vectors, case):
    """Time of the case's own edge: the second clock edge of a write (the
    first writes code 4), or the one reset edge."""
    rising, falling = edges(time, vectors)
    expected = (2, 0) if case.edge == "clock" else (1, 1)
    if (len(rising), len(falling)) != expected:
        raise measure.MeasureError(
            f"{len(rising)} clock and {len(falling)} reset edges,"
            f" {expected[0]} and {expected[1]} expected")
    return rising[1] if case.edge == "clock" else falling[0]


def check_position(case, edge, reference):
    """The edge must lie where the case's name puts it on the reference's
    differential output."""
    time, vectors = reference
    output = vectors["outp"] - vectors["outn"]
    top = float(np.max(np.abs(output)))
    level, earlier, later = np.interp([edge, edge - 50e-9, edge + 50e-9], time, output)
    if case.at_peak:
        placed = level >= (1 - NEAR) * top
    else:
        placed = abs(level) <= NEAR * top and later < earlier
    if not placed:
        raise measure.MeasureError(
            f"the output is {level:.4g} V of a {top:.4g} V peak at the edge,"
            f" which is not at the {case.position}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def recovery(time, error, begin, band=BAND, hold=HOLD):
    """Time from begin after which |error| stays within band.

    The last band crossing is interpolated linearly. The record must end in
    band and stay there for at least hold, or it is too short to tell.
    """
    times, errors = measure.trace_from(time, error, begin)
    crossing = measure.band_entry(times, errors, band)
    if crossing is None:
        return 0.0
    if times[-1] - crossing < hold:
        raise measure.MeasureError(
            f"back in band at {crossing:g}, less than {hold * 1e9:g} ns before"
            f" the record ends at {times[-1]:g}")
    return float(crossing - begin)


def case_figures(case, record, reference):
    """Figures of one case against the reference run at its final code."""
    time, vectors = record
    reference_time, reference_vectors = reference
    edge = event(time, vectors, case)
    if reference_time[0] > edge - 50e-9 or reference_time[-1] < time[-1]:
        raise measure.MeasureError(
            f"the reference runs from {reference_time[0]:g} to {reference_time[-1]:g},"
            f" the case needs {edge - 50e-9:g} to {time[-1]:g}")
    check_position(case, edge, reference)

    reference_name = f"reference {case.final}"
    for name, times, values, instant, expected in [
            ("the case", time, vectors, edge, FIRST_CODE),
            ("the case", time, vectors, time[-1], case.final),
            (reference_name, reference_time, reference_vectors, edge, case.final),
            (reference_name, reference_time, reference_vectors, time[-1], case.final)]:
        found = code_at(times, values, instant, name)
        if found != expected:
            raise measure.MeasureError(f"{name}: code {found} at {instant:g}, {expected} expected")

    # differences at the sampling capacitors, reference interpolated
    signals = {}
    for mode, combine in [("diff", lambda p, n: p - n), ("cm", lambda p, n: 0.5 * (p + n))]:
        reference_value = combine(reference_vectors["holdp"], reference_vectors["holdn"])
        signals[mode] = (combine(vectors["holdp"], vectors["holdn"])
                         - np.interp(time, reference_time, reference_value))

    _, diff = measure.trace_from(time, signals["diff"], edge)
    _, cm = measure.trace_from(time, signals["cm"], edge)
    return {
        "edge_us":        edge * 1e6,
        "before_mv":      abs(diff[0]) * 1e3,
        "diff_mv":        float(np.max(np.abs(diff))) * 1e3,
        "cm_mv":          float(np.max(np.abs(cm))) * 1e3,
        "recovery_ns":    recovery(time, signals["diff"], edge) * 1e9,
        "cm_recovery_ns": recovery(time, signals["cm"], edge) * 1e9,
    }


def swing(record, frequency):
    """Peak-to-peak differential output over a window round both peaks."""
    time, vectors = record
    begin, end = SWING_BEGIN / frequency, SWING_END / frequency
    if time[0] > begin or time[-1] < end:
        raise measure.MeasureError(
            f"the record runs from {time[0]:g} to {time[-1]:g}, the swing needs {begin:g} to {end:g}")
    inside = (time >= begin) & (time <= end)
    output = (vectors["outp"] - vectors["outn"])[inside]
    return float(output.max() - output.min())


def figures(folder, frequency):
    """Every case's figures and each reference's swing, from the records in folder."""
    folder = Path(folder)
    references = {code: read(folder / f"reference_{code}.txt") for code in REFERENCES}
    found = {}
    for case in CASES:
        try:
            for name, value in case_figures(case, read(folder / f"{case.name}.txt"),
                                            references[case.final]).items():
                found[f"{case.name}_{name}"] = value
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{case.name}: {error}") from None
    for code in REFERENCES:
        found[f"reference_{code}_vpp"] = swing(references[code], frequency)
    return found


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

NETLISTS = {
    "schematic": "the schematic of ota (spice/ota.sp, signoff sim --schematic)",
    "extracted": "ota as extracted from build/layout/ota.gds",
}


def table(found, netlist, commit):
    """Markdown table of the figures, with the line that marks it generated."""
    if netlist not in NETLISTS:
        raise measure.MeasureError(f"netlist must be one of {sorted(NETLISTS)}, not {netlist!r}")
    lines = [
        f"<!-- generated by make trim-write on commit {commit}; edit benches/trim_write.py, not this file -->",
        "",
        f"Trim register writes while the stage tracks a 100 kHz sine at tt (1.8 V, 27 C), on {NETLISTS[netlist]},"
        " with bias and feedback as schematics and the register as kit cells. Each figure is the difference"
        " at the sampling capacitors from a run that holds the final code from the start. Recovery is read"
        f" from the edge at the register's pin until the difference stays within {BAND * 1e3:g} mV.",
        "",
        "| Case | Edge | Position | Code | Difference at the edge | Differential glitch"
        " | Common-mode glitch | Recovery | Common-mode recovery |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in CASES:
        name = case.name
        kind = "write" if case.edge == "clock" else "reset"
        lines.append(
            f"| {kind} | {found[f'{name}_edge_us']:.4f} us | {case.position} | {FIRST_CODE} to {case.final}"
            f" | {found[f'{name}_before_mv']:.3f} mV | {found[f'{name}_diff_mv']:.3f} mV"
            f" | {found[f'{name}_cm_mv']:.3f} mV | {found[f'{name}_recovery_ns']:.1f} ns"
            f" | {found[f'{name}_cm_recovery_ns']:.1f} ns |")
    swings = ", ".join(f"{found[f'reference_{code}_vpp']:.4f} Vpp at code {code}" for code in REFERENCES)
    lines += ["", f"Measured differential output swing of the reference runs: {swings}.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Reads the trim_write bench's records and prints their figures.")
    parser.add_argument("--frequency", type=float, required=True, help="signal frequency, Hz")
    parser.add_argument("--folder", default=None, help="folder of the records (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", default=None, help="write the markdown results table here")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), help="netlist that the run simulated, for the table")
    parser.add_argument("--commit", help="commit of the run, for the table")
    arguments = parser.parse_args()
    if arguments.table and not (arguments.netlist and arguments.commit):
        parser.error("--table needs --netlist and --commit")

    found = figures(arguments.folder or os.environ.get("SIGNOFF_DIR", "."), arguments.frequency)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # A glitch read at another swing is not the full-scale figure.
    for code in REFERENCES:
        thd.check_swing(found[f"reference_{code}_vpp"])

    if arguments.table:
        Path(arguments.table).write_text(table(found, arguments.netlist, arguments.commit))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim_write.py: {error}")
