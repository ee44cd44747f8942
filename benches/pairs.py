# ----------------------------------------------------------------------------
# pairs.py : extracted capacitance of the core's matched net pairs
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

CELL = "ota"

# (figure, nets) per side; a net alone is its whole wiring capacitance, two
# nets their coupling
PAIRS = [
    ("o1",       ("o1p",),        ("o1n",)),
    ("out",      ("outp",),       ("outn",)),
    ("gate",     ("inp", "o1p"),  ("inn", "o1n")),
    ("cross",    ("inp", "o1n"),  ("inn", "o1p")),
    ("o1_out",   ("o1p", "outp"), ("o1n", "outn")),
]
CM_NETS = ("cm", "xcm_cm")

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)$")


def value(text):
    """A SPICE capacitance, plain or with a scale suffix."""
    match = _NUMBER.match(text.lower())
    if not match:
        raise measure.MeasureError(f"'{text}' is not a capacitance")
    number = float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
    if number < 0:
        raise measure.MeasureError(f"negative capacitance {text}")
    return number


def couplings(text, cell=CELL):
    """Wiring capacitors of one subcircuit as {(net, net): farads}, with the
    pieces NET__n of a net that extraction split joined to NET."""
    inside = False
    found = False
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) != 4:
            raise measure.MeasureError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        first, second = (word.split("__")[0] for word in words[1:3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        table[key] = table.get(key, 0.0) + value(words[3])
    if not found:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise measure.MeasureError(f"subcircuit {cell} has no .ends")
    if not table:
        raise measure.MeasureError(f"subcircuit {cell} holds no wiring capacitance")
    return table


def capacitance(table, nets):
    """Whole wiring capacitance of one net, or the coupling of two."""
    if len(nets) == 1:
        touching = [farads for pair, farads in table.items() if nets[0] in pair]
        if not touching:
            raise measure.MeasureError(f"net {nets[0]} has no wiring capacitance")
        return sum(touching)
    key = tuple(sorted(nets))
    if key not in table:
        raise measure.MeasureError(f"no capacitance between {nets[0]} and {nets[1]}")
    return table[key]


def mismatch_pct(first, second):
    """Difference of a pair over its mean, in percent."""
    mean = (first + second) / 2
    if mean <= 0:
        raise measure.MeasureError("a pair with no capacitance has no mismatch")
    return 100 * abs(first - second) / mean


def figures(table):
    """Each pair's two sides in fF and their mismatch, the worst mismatch,
    and cm's capacitance to vss."""
    result = {}
    worst = None
    for name, positive, negative in PAIRS:
        first, second = capacitance(table, positive), capacitance(table, negative)
        spread = mismatch_pct(first, second)
        result[f"{name}_p_ff"] = first * 1e15
        result[f"{name}_n_ff"] = second * 1e15
        result[f"{name}_mismatch_pct"] = spread
        if worst is None or spread > result[f"{worst}_mismatch_pct"]:
            worst = name
    result["worst_mismatch_pct"] = result[f"{worst}_mismatch_pct"]
    present = [net for net in CM_NETS if any(net in pair for pair in table)]
    if len(present) != 1:
        raise measure.MeasureError(f"expected one common-mode net of {CM_NETS}, found {present}")
    result["cm_vss_ff"] = capacitance(table, (present[0], "vss")) * 1e15
    return result, worst


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = netlist.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}") from None
    result, worst = figures(couplings(text))
    for name, number in result.items():
        print(f"{name} = {number:.4f}")
    print(f"worst pair: {worst}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"pairs.py: {error}")
