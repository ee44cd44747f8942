# ----------------------------------------------------------------------------
# switch.py : on-resistance and closing charge of the ADC switch
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure

SWING        = (0.5, 1.3)     # V, one output's range
LEVEL_MATCH  = 1e-3           # V, a level repeated from the previous period
CLOSING_SPAN = 15e-9          # s, after the clock crosses mid-supply
RECHARGED    = 10e-9          # s, after which only the test current flows


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "switch.txt"
    names = ["clk", "src", "ron_in", "ron_hold", "ron_current", "inj_in", "inj_current", "gate"]
    time, vectors = measure.read_vectors(record, names)
    supply = vectors["clk"].max()
    windows = measure.track_windows(time, vectors["clk"], supply / 2)

    resistances, levels, charges, glitches = [], [], [], []
    previous = None
    for begin, end in windows:
        if begin <= time[0] or end >= time[-1]:
            continue
        level = vectors["src"][time <= begin][-1]
        levels.append(level)
        resistances.append(measure.on_resistance(
            time, vectors["ron_in"], vectors["ron_hold"], vectors["ron_current"], begin + RECHARGED, end))

        # The capacitor held this level already, so the driver supplies only
        # the switch's own charge.
        if previous is not None and abs(level - previous) <= LEVEL_MATCH:
            delivered = measure.charge(time, -vectors["inj_current"], begin - 2e-9, begin + CLOSING_SPAN)
            charges.append(delivered)
            glitches.append(measure.largest_difference(
                time, vectors["inj_in"], vectors["src"], begin - 2e-9, begin + CLOSING_SPAN))
        previous = level

    if not levels or min(levels) > SWING[0] + LEVEL_MATCH or max(levels) < SWING[1] - LEVEL_MATCH:
        raise measure.MeasureError(f"the track phases do not cover {SWING[0]} to {SWING[1]} V")
    if not charges:
        raise measure.MeasureError("no level is held for two periods, so no closing charge is read")

    by_level = {}
    for level, resistance in zip(levels, resistances):
        key = round(level * 1000)
        by_level[key] = max(resistance, by_level.get(key, resistance))
    for key, resistance in sorted(by_level.items()):
        print(f"ron_{key}mv_ohm = {resistance:.2f}")
    print(f"ron_max_ohm = {max(resistances):.2f}")
    print(f"ron_min_ohm = {min(resistances):.2f}")
    print(f"closing_charge_fc = {max(charges, key=abs) * 1e15:.2f}")
    print(f"closing_glitch_mv = {max(glitches) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"switch.py: {error}")
