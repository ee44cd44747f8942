# ----------------------------------------------------------------------------
# loopgain.py : loop gain from the two probe runs of Tian's method
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from riecomp import measure


def single(voltage_path, current_path):
    """One probe: file 1 holds v(driver) v(load) with the probe voltage on,
    file 2 holds i(probe) with the unit current injected at the driver."""
    freq, voltages = measure.read_vectors(voltage_path, ["driver", "load"], complex_values=True)
    other, currents = measure.read_vectors(current_path, ["probe"], complex_values=True)
    _same_grid(freq, other, voltage_path, current_path)
    tv = -voltages["driver"] / voltages["load"]
    into_load = -currents["probe"]
    ti = (1 - into_load) / into_load
    return freq, measure.middlebrook(tv, ti)


def paired(voltage_path, current_path, mode):
    """Probes in both outputs, driven in antiphase (mode "differential") or
    in phase (mode "common"). File 1 holds v(driver+) v(driver-) v(load+)
    v(load-) with the probe voltages on, file 2 holds i(probe+) i(probe-)
    with unit currents injected at the drivers."""
    signs = {"differential": -1, "common": 1}
    if mode not in signs:
        raise measure.MeasureError(f'mode must be "differential" or "common", not {mode!r}')
    sign = signs[mode]
    names = ["driver_p", "driver_n", "load_p", "load_n"]
    freq, voltages = measure.read_vectors(voltage_path, names, complex_values=True)
    other, currents = measure.read_vectors(current_path, ["probe_p", "probe_n"], complex_values=True)
    _same_grid(freq, other, voltage_path, current_path)
    driver = voltages["driver_p"] + sign * voltages["driver_n"]
    load = voltages["load_p"] + sign * voltages["load_n"]
    into_load = -(currents["probe_p"] + sign * currents["probe_n"])
    tv = -driver / load
    ti = (2 - into_load) / into_load
    return freq, measure.middlebrook(tv, ti)


def _same_grid(freq, other, first, second):
    if len(freq) != len(other) or not all(abs(a - b) <= 1e-9 * abs(a) for a, b in zip(freq, other)):
        raise measure.MeasureError(f"{first} and {second} have different frequency grids")
