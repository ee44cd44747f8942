# ----------------------------------------------------------------------------
# test_benches.py : bench post scripts against known answers
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import cmfb
import loopgain
import noise
import tester
import trim
from riecomp import measure


# ----------------------------------------------------------------------------
# Linear networks with Tian's probes
# ----------------------------------------------------------------------------

# The grid of the decks' "ac dec 40 100 1g"
FREQUENCY = 10 ** (2 + np.arange(7 * 40 + 1) / 40)


def write_wrdata(path, scale, vectors):
    """A file laid out as ngspice wrdata writes it at numdgt=12: the scale
    before every vector, a complex vector as real and imaginary columns."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns.extend([vector.real, vector.imag])
        else:
            columns.append(vector)
    rows = np.column_stack(columns)
    path.write_text("".join("".join(f"{value: .12e} " for value in row) + "\n" for row in rows))


def probe_runs(frequency, admittance, probes, drives):
    """Both runs of Tian's method in a linear network, by modified nodal analysis.

    admittance(s) gives the nodal matrix, each row the currents leaving that
    node, transconductances included. Each probe is a (driver, load) pair of
    nodes, with a series source from the driver up to the load (as vpr cmi
    cmo in the cmfb deck) and a current source into the driver. drives holds
    each probe's AC value in both runs. Returns the node voltages of the
    voltage run and the probe currents of the current run, with ngspice's
    sign: i(probe) flows from the load through the source into the driver.
    """
    nodes = admittance(1j).shape[0]
    count = len(probes)
    voltages = np.zeros((frequency.size, nodes), dtype=complex)
    currents = np.zeros((frequency.size, count), dtype=complex)
    for point, value in enumerate(frequency):
        matrix = np.zeros((nodes + count, nodes + count), dtype=complex)
        matrix[:nodes, :nodes] = admittance(2j * math.pi * value)
        for index, (driver, load) in enumerate(probes):
            matrix[load, nodes + index] = 1
            matrix[driver, nodes + index] = -1
            matrix[nodes + index, load] = 1
            matrix[nodes + index, driver] = -1

        source = np.zeros(nodes + count, dtype=complex)
        source[nodes:] = drives
        voltages[point] = np.linalg.solve(matrix, source)[:nodes]

        source = np.zeros(nodes + count, dtype=complex)
        for (driver, _), drive in zip(probes, drives):
            source[driver] = drive
        currents[point] = np.linalg.solve(matrix, source)[nodes:]
    return voltages, currents


# Common-mode loop as opened at cmo and cmi: the load side (cmi) drives the
# stage, whose output holds a positive inner loop (a negative conductance
# GP above GO), and the error amplifier returns the output to the driver
# side (cmo). The loop gain at the break is
#     T = -g1 g2 / ((GO - GP + s co) (GX + GY + s (CX + CY)))
# with g1 = G1 / (1 + s / POLE_STAGE). A negative g2 is the right sign.
G1         = 1e-4
G2         = -7e-6
POLE_STAGE = 3e8          # rad/s
GO         = 1e-6
GP         = 3e-6
GX         = 9e-6
GY         = 1e-6
CX         = 0.08e-12
CY         = 0.02e-12
CO         = 2e-12


def common_admittance(g2=G2, co=CO, gp=GP):
    def matrix(s):
        stage = G1 / (1 + s / POLE_STAGE)
        return np.array([
            [GY + s * CY, 0, 0],                 # cmi, load side
            [stage, GO - gp + s * co, 0],        # stage output
            [0, g2, GX + s * CX],                # cmo, driver side
        ])
    return matrix


def common_loop(omega, g2=G2, co=CO, gp=GP):
    s = 1j * omega
    stage = G1 / (1 + s / POLE_STAGE)
    return -stage * g2 / ((GO - gp + s * co) * (GX + GY + s * (CX + CY)))


def common_margin(co):
    """Margin of the common-mode loop, from its pole angles. The opened
    stage's right-half-plane pole leads by atan(omega / pole)."""
    crossing = scipy.optimize.brentq(lambda omega: abs(common_loop(omega, co=co)) - 1, 1e3, 1e11)
    return (math.degrees(math.atan(crossing * co / (GP - GO)))
            - math.degrees(math.atan(crossing * (CX + CY) / (GX + GY)))
            - math.degrees(math.atan(crossing / POLE_STAGE))), crossing / (2 * math.pi)


def write_common_runs(folder, code, **values):
    voltages, currents = probe_runs(FREQUENCY, common_admittance(**values), [(2, 0)], [1])
    write_wrdata(folder / f"cmfb_voltage{code}.txt", FREQUENCY, [voltages[:, 2], voltages[:, 0]])
    write_wrdata(folder / f"cmfb_current{code}.txt", FREQUENCY, [currents[:, 0]])


# Differential stage opened at its outputs: the loads (nodes 2, 3) drive
# the outputs (nodes 0, 1) through ga straight and gb crossed, and a
# capacitor between the loads is seen by the differential loop alone.
#     T_dm = (ga + gb) / (GOUT + GLOAD + s (COUT + CLOAD + 2 CBETWEEN))
#     T_cm = (ga - gb) / (GOUT + GLOAD + s (COUT + CLOAD))
GA       = 4e-4
GB       = 2e-4
POLE_GA  = 2 * math.pi * 60e6
GOUT     = 1e-6
GLOAD    = 4e-6
COUT     = 0.3e-12
CLOAD    = 2e-12
CBETWEEN = 1e-12


def differential_admittance(s):
    straight = GA / (1 + s / POLE_GA)
    load = GLOAD + s * (CLOAD + CBETWEEN)
    return np.array([
        [GOUT + s * COUT, 0, straight, -GB],
        [0, GOUT + s * COUT, -GB, straight],
        [0, 0, load, -s * CBETWEEN],
        [0, 0, -s * CBETWEEN, load],
    ])


def paired_loop(omega, mode):
    s = 1j * omega
    straight = GA / (1 + s / POLE_GA)
    if mode == "differential":
        return (straight + GB) / (GOUT + GLOAD + s * (COUT + CLOAD + 2 * CBETWEEN))
    return (straight - GB) / (GOUT + GLOAD + s * (COUT + CLOAD))


def write_paired_runs(folder, mode):
    drives = [1, -1] if mode == "differential" else [1, 1]
    voltages, currents = probe_runs(FREQUENCY, differential_admittance, [(0, 2), (1, 3)], drives)
    voltage = folder / "loop_voltage.txt"
    current = folder / "loop_current.txt"
    write_wrdata(voltage, FREQUENCY, [voltages[:, 0], voltages[:, 1], voltages[:, 2], voltages[:, 3]])
    write_wrdata(current, FREQUENCY, [currents[:, 0], currents[:, 1]])
    return voltage, current


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ----------------------------------------------------------------------------
# Probe arithmetic
# ----------------------------------------------------------------------------

def test_wrdata_layout_reads_back(tmp_path):
    path = tmp_path / "layout.txt"
    write_wrdata(path, np.array([100.0, 200.0]), [np.array([1 + 2j, -3 - 4j]), np.array([5j, 6.0])])
    first = path.read_text().splitlines()[0]
    assert first == (" 1.000000000000e+02  1.000000000000e+00  2.000000000000e+00"
                     "  1.000000000000e+02  0.000000000000e+00  5.000000000000e+00 ")
    scale, vectors = measure.read_vectors(path, ["a", "b"], complex_values=True)
    assert scale.tolist() == [100.0, 200.0]
    assert vectors["a"].tolist() == [1 + 2j, -3 - 4j]


@pytest.mark.parametrize("g2, gp", [
    pytest.param(G2, GP, id="inner-loop-above-one"),
    pytest.param(-G2, GP, id="swapped-error-pair"),
    pytest.param(G2, 0.0, id="no-inner-loop"),
])
def test_single_probe_returns_the_loop_gain(tmp_path, g2, gp):
    write_common_runs(tmp_path, 0, g2=g2, gp=gp)
    freq, gain = loopgain.single(tmp_path / "cmfb_voltage0.txt", tmp_path / "cmfb_current0.txt")

    expected = common_loop(2 * math.pi * FREQUENCY, g2=g2, gp=gp)
    assert freq == pytest.approx(FREQUENCY, rel=1e-12)
    assert np.max(np.abs(gain / expected - 1)) < 1e-6
    assert np.sign(gain[0].real) == np.sign(expected[0].real)


def test_single_probe_reads_minus_35_at_dc(tmp_path):
    # -g1 g2 / ((GO - GP) (GX + GY)) = -1e-4 * -7e-6 / (-2e-6 * 1e-5)
    write_common_runs(tmp_path, 0)
    _, gain = loopgain.single(tmp_path / "cmfb_voltage0.txt", tmp_path / "cmfb_current0.txt")
    assert gain[0] == pytest.approx(-35.0, rel=1e-3)


@pytest.mark.parametrize("mode", ["differential", "common"])
def test_paired_probes_return_the_loop_gain(tmp_path, mode):
    voltage, current = write_paired_runs(tmp_path, mode)
    freq, gain = loopgain.paired(voltage, current, mode)

    expected = paired_loop(2 * math.pi * FREQUENCY, mode)
    assert freq == pytest.approx(FREQUENCY, rel=1e-12)
    assert np.max(np.abs(gain / expected - 1)) < 1e-6


def test_paired_differential_margin_from_files(tmp_path):
    voltage, current = write_paired_runs(tmp_path, "differential")
    freq, gain = loopgain.paired(voltage, current, "differential")

    # The phase of T_dm lies between -180 and 0 degrees, so the margin
    # needs no unwrapping
    crossing = scipy.optimize.brentq(
        lambda omega: abs(paired_loop(omega, "differential")) - 1, 1e3, 1e11)
    margin = 180 + math.degrees(np.angle(paired_loop(crossing, "differential")))
    assert 50 < margin < 80
    assert measure.crossover(freq, gain) == pytest.approx(crossing / (2 * math.pi), rel=0.002)
    assert measure.phase_margin(freq, gain) == pytest.approx(margin, abs=0.05)


def test_paired_differential_of_negated_stage_raises(tmp_path):
    # A differential loop whose DC sign is wrong, as with swapped input pins
    voltage, current = write_paired_runs(tmp_path, "differential")
    freq, gain = loopgain.paired(voltage, current, "differential")
    with pytest.raises(measure.MeasureError, match="DC sign"):
        measure.phase_margin(freq, -gain)


def simulate_case(deck, folder):
    shutil.copy(CASES / deck, folder / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_probe_files_match_ngspice(tmp_path):
    # The same networks in ngspice, so that the probes' signs and the file
    # layout above are the simulator's own
    simulated = tmp_path / "simulated"
    written = tmp_path / "written"
    simulated.mkdir()
    written.mkdir()
    simulate_case("bench_probe_common.sp", simulated)
    simulate_case("bench_probe_differential.sp", simulated)
    write_common_runs(written, 0)
    write_paired_runs(written, "differential")

    for name in ["cmfb_voltage0.txt", "cmfb_current0.txt", "loop_voltage.txt", "loop_current.txt"]:
        expected = measure.read_columns(simulated / name)
        table = measure.read_columns(written / name)
        assert table.shape == expected.shape
        assert np.max(np.abs(table - expected)) < 1e-8 * np.max(np.abs(expected))

    _, gain = loopgain.single(simulated / "cmfb_voltage0.txt", simulated / "cmfb_current0.txt")
    assert np.max(np.abs(gain / common_loop(2 * math.pi * FREQUENCY) - 1)) < 1e-6
    _, gain = loopgain.paired(simulated / "loop_voltage.txt", simulated / "loop_current.txt", "differential")
    assert np.max(np.abs(gain / paired_loop(2 * math.pi * FREQUENCY, "differential") - 1)) < 1e-6


def test_probe_readers_reject_missing_and_garbled_files(tmp_path):
    write_common_runs(tmp_path, 0)
    voltage = tmp_path / "cmfb_voltage0.txt"
    current = tmp_path / "cmfb_current0.txt"

    with pytest.raises(measure.MeasureError):
        loopgain.single(tmp_path / "absent.txt", current)
    with pytest.raises(measure.MeasureError):
        loopgain.single(voltage, tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        loopgain.single(current, voltage)

    garbled = tmp_path / "garbled.txt"
    lines = voltage.read_text().splitlines()
    garbled.write_text("\n".join(lines[:5] + [lines[5].replace("e+", "x+")] + lines[6:]) + "\n")
    with pytest.raises(measure.MeasureError):
        loopgain.single(garbled, current)

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:40] + "\n")
    with pytest.raises(measure.MeasureError):
        loopgain.single(cut, current)

    shorter = tmp_path / "shorter.txt"
    shorter.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="frequency grids"):
        loopgain.single(shorter, current)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        loopgain.single(empty, current)


def test_paired_readers_reject_missing_and_garbled_files(tmp_path):
    voltage, current = write_paired_runs(tmp_path, "differential")
    with pytest.raises(measure.MeasureError):
        loopgain.paired(voltage, current, "antiphase")
    with pytest.raises(measure.MeasureError):
        loopgain.paired(voltage, tmp_path / "absent.txt", "differential")
    with pytest.raises(measure.MeasureError):
        loopgain.paired(current, voltage, "differential")

    # a run written at another grid
    write_wrdata(current, FREQUENCY * 1.01, [np.ones(FREQUENCY.size, complex)] * 2)
    with pytest.raises(measure.MeasureError, match="frequency grids"):
        loopgain.paired(voltage, current, "differential")


# ----------------------------------------------------------------------------
# Common-mode bench
# ----------------------------------------------------------------------------

def run_cmfb(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    cmfb.main()
    return printed(capsys.readouterr().out)


# Miller-like capacitance of the stage output at codes 0 to 7. A smaller co
# puts the crossover higher, where the load and stage poles cost more phase.
RISING = [1.0e-12, 1.4e-12, 1.8e-12, 2.2e-12, 2.6e-12, 3.0e-12, 3.4e-12, 3.8e-12]


@pytest.mark.parametrize("capacitances, worst_code", [
    pytest.param(RISING, 0, id="worst-at-code-0"),
    pytest.param(RISING[::-1], 7, id="worst-at-code-7"),
    pytest.param([2.2e-12, 3.0e-12, 1.8e-12, 3.8e-12, 1.0e-12, 2.6e-12, 3.4e-12, 1.4e-12], 4,
                 id="worst-at-code-4"),
])
def test_cmfb_takes_the_worst_code(tmp_path, monkeypatch, capsys, capacitances, worst_code):
    for code, co in enumerate(capacitances):
        write_common_runs(tmp_path, code, co=co)
    figures = run_cmfb(tmp_path, monkeypatch, capsys)

    expected = [common_margin(co) for co in capacitances]
    for code, (margin, crossing) in enumerate(expected):
        assert figures[f"pm_code{code}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"fu_code{code}_mhz"] == pytest.approx(crossing / 1e6, rel=0.002)

    margins = [margin for margin, _ in expected]
    assert int(np.argmin(margins)) == worst_code
    assert max(margins) - min(margins) > 10
    assert figures["worst_code"] == worst_code
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)


@pytest.mark.parametrize("negated", [[5], list(range(8))], ids=["one-code", "every-code"])
def test_cmfb_rejects_a_swapped_error_pair(tmp_path, monkeypatch, capsys, negated):
    for code in range(8):
        write_common_runs(tmp_path, code, g2=-G2 if code in negated else G2)
    with pytest.raises(measure.MeasureError, match="DC sign"):
        run_cmfb(tmp_path, monkeypatch, capsys)

    # Read as a loop with no opened pole, the negated gain would show 180
    # degrees more margin than the loop has
    freq, gain = loopgain.single(tmp_path / f"cmfb_voltage{negated[0]}.txt",
                                 tmp_path / f"cmfb_current{negated[0]}.txt")
    with pytest.raises(measure.MeasureError, match="above 180"):
        measure.phase_margin(freq, gain, unstable_poles=0)


def test_cmfb_rejects_a_loop_without_the_inner_pole(tmp_path, monkeypatch, capsys):
    # The count of opened poles is the circuit's. A stage whose inner path
    # fell below one would start at 0 degrees and must be looked at again.
    for code in range(8):
        write_common_runs(tmp_path, code, gp=0.0)
    with pytest.raises(measure.MeasureError, match="DC sign"):
        run_cmfb(tmp_path, monkeypatch, capsys)


def test_cmfb_rejects_a_missing_code(tmp_path, monkeypatch, capsys):
    for code in range(7):
        write_common_runs(tmp_path, code)
    with pytest.raises(measure.MeasureError):
        run_cmfb(tmp_path, monkeypatch, capsys)


# ----------------------------------------------------------------------------
# Phase margin bounds
# ----------------------------------------------------------------------------

def test_margin_above_180_raises():
    # K / (1 - s/a) starts at 0 degrees and leads towards +90 as it falls,
    # as a loop with an undeclared right-half-plane pole does
    frequency = np.logspace(2, 9, 281)
    s = 2j * math.pi * frequency
    gain = 30 / ((1 - s / (2 * math.pi * 10e3)) * (1 + s / (2 * math.pi * 100e6)))
    with pytest.raises(measure.MeasureError, match="above 180"):
        measure.phase_margin(frequency, gain)
    assert measure.phase_margin(frequency, -gain, unstable_poles=1) == pytest.approx(
        math.degrees(math.atan(math.sqrt(899)) - math.atan(math.sqrt(899) * 10e3 / 100e6)), abs=0.1)


def test_negated_integrating_loop_raises():
    # An integrator starts at -90 degrees; negated it starts at +90
    frequency = np.logspace(3, 9, 241)
    s = 2j * math.pi * frequency
    unity = 2 * math.pi * 10e6
    pole = 2 * math.pi * 30e6
    gain = unity / (s * (1 + s / pole))
    crossing = math.sqrt(pole ** 2 / 2 * (math.sqrt(1 + 4 * unity ** 2 / pole ** 2) - 1))
    margin = 90 - math.degrees(math.atan(crossing / pole))
    assert measure.phase_margin(frequency, gain) == pytest.approx(margin, abs=0.1)
    with pytest.raises(measure.MeasureError, match="DC sign"):
        measure.phase_margin(frequency, -gain)


# ----------------------------------------------------------------------------
# Tester's picks
# ----------------------------------------------------------------------------

def decision(margin, resolved=True):
    return measure.Decision(reading=0.0088 + margin, error=margin / 10, margin=margin,
                            repeats=32, below=False, resolved=resolved)


def test_closest_takes_the_smallest_margin():
    decisions = [(3, decision(0.020), 0.1), (1, decision(0.005), 0.1), (2, decision(0.030), 0.1)]
    assert tester.closest(decisions)[0] == 1
    assert tester.closest(decisions[::-1])[0] == 1
    assert tester.closest(decisions[:1] + decisions[2:])[0] == 3


def test_closest_rejects_an_empty_search():
    with pytest.raises(measure.MeasureError):
        tester.closest([])


def search(delay, code, margins, resolved=True):
    return delay, code, [(index, decision(margin, resolved), 0.1) for index, margin in enumerate(margins)]


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_search_takes_the_smallest_margin(reverse):
    searches = [search(0e-9, 4, [0.03, 0.004]), search(1e-9, 4, [0.002, 0.05]),
                search(2e-9, 4, [0.006, 0.02])]
    if reverse:
        searches = searches[::-1]
    assert tester.worst_search(searches, 4)[0] == 1e-9


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_search_puts_a_code_error_first(reverse):
    searches = [search(0e-9, 4, [0.001]), search(1e-9, 5, [0.05]), search(2e-9, 4, [0.002])]
    if reverse:
        searches = searches[::-1]
    assert tester.worst_search(searches, 4)[0] == 1e-9
    assert tester.worst_search(searches, 5)[0] == 0e-9


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_search_puts_unresolved_before_margin(reverse):
    searches = [search(0e-9, 4, [0.001]), search(1e-9, 4, [0.05], resolved=False)]
    if reverse:
        searches = searches[::-1]
    assert tester.worst_search(searches, 4)[0] == 1e-9


def test_worst_search_keeps_the_first_of_a_tie():
    searches = [search(3e-9, 4, [0.01]), search(6e-9, 4, [0.01])]
    assert tester.worst_search(searches, 4)[0] == 3e-9
    assert tester.worst_search(searches[::-1], 4)[0] == 6e-9


def test_worst_search_rejects_no_search():
    with pytest.raises(measure.MeasureError):
        tester.worst_search([], 4)


# ----------------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------------

def write_total(path, total):
    path.write_text(f"{total: .12e} {total: .12e} \n")


def write_totals(folder, outputs, holds):
    for code, (output, hold) in enumerate(zip(outputs, holds)):
        write_total(folder / f"total{code}.txt", output)
        write_total(folder / f"total_hold{code}.txt", hold)


def run_noise(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    noise.main()
    return printed(capsys.readouterr().out)


OUTPUTS = [172.066e-6, 170.987e-6, 169.290e-6, 167.416e-6, 165.063e-6, 162.641e-6, 160.078e-6, 157.610e-6]
HOLDS   = [157.685e-6, 160.152e-6, 162.713e-6, 165.135e-6, 167.486e-6, 169.358e-6, 171.055e-6, 172.132e-6]


@pytest.mark.parametrize("outputs, holds, output_code, hold_code", [
    pytest.param(OUTPUTS, HOLDS, 0, 7, id="falling-and-rising"),
    pytest.param(OUTPUTS[::-1], HOLDS[::-1], 7, 0, id="rising-and-falling"),
    pytest.param(OUTPUTS[4:] + OUTPUTS[:4], HOLDS[3:] + HOLDS[:3], 4, 4, id="middle"),
])
def test_noise_takes_the_noisiest_code(tmp_path, monkeypatch, capsys, outputs, holds, output_code, hold_code):
    write_totals(tmp_path, outputs, holds)
    (code, total), (code_hold, total_hold) = noise.worst_totals(tmp_path)
    assert (code, code_hold) == (output_code, hold_code)
    assert total == pytest.approx(172.066e-6, rel=1e-12)
    assert total_hold == pytest.approx(172.132e-6, rel=1e-12)

    figures = run_noise(tmp_path, monkeypatch, capsys)
    assert figures == {"vn_uvrms": 172.066, "vn_hold_uvrms": 172.132}


def test_noise_reads_the_deck_layout(tmp_path):
    path = tmp_path / "total0.txt"
    path.write_text(" 1.720655917557e-04  1.720655917557e-04 \n")
    assert noise.read_total(path) == 1.720655917557e-04


@pytest.mark.parametrize("text", [
    "",
    " 1.7e-04 \n",
    " 1.7e-04  1.7e-04  1.7e-04 \n",
    " 1.7e-04  1.7e-04 \n 1.8e-04  1.8e-04 \n",
    " 1.7e-04  1.8e-04 \n",
    " 0.0e+00  0.0e+00 \n",
    "-1.7e-04 -1.7e-04 \n",
    " nan  nan \n",
    "onoise_total = 1.7e-04\n",
    " 1.7e-04  1.7e-0x \n",
])
def test_noise_rejects_garbled_totals(tmp_path, text):
    path = tmp_path / "total0.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.read_total(path)


def test_noise_rejects_a_missing_code(tmp_path, monkeypatch, capsys):
    write_totals(tmp_path, OUTPUTS, HOLDS)
    (tmp_path / "total_hold6.txt").unlink()
    with pytest.raises(measure.MeasureError):
        run_noise(tmp_path, monkeypatch, capsys)


# ----------------------------------------------------------------------------
# Results shared between the points of one run
# ----------------------------------------------------------------------------

def write_cells(folder, text):
    folder.mkdir(parents=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_content_key_follows_content_not_folder(tmp_path, monkeypatch):
    first = write_cells(tmp_path / "trim" / "tt_temp_27", "* The cells of bench trim\nR1 a b 1k\n")
    second = write_cells(tmp_path / "model" / "tt", "* The cells of bench model\nR1 a b 1k\n")
    other = write_cells(tmp_path / "model" / "ss_cold", "* The cells of bench model\nR1 a b 2k\n")
    keys = {}
    for name, path in (("first", first), ("second", second), ("other", other)):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        keys[name] = trim.content_key(f"title\n* {name}\n.include \"{path}\"\n.temp 27\n")
    assert keys["first"] == keys["second"]
    assert keys["other"] != keys["first"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(first))
    assert trim.content_key(f".include \"{first}\"\n.temp 85\n") != trim.content_key(f".include \"{first}\"\n.temp 27\n")


def test_content_key_without_netlist_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(measure.MeasureError):
        trim.content_key("title\n")


def test_shared_folder_sits_beside_the_bench_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt_temp_27"))
    assert trim.shared_folder(tmp_path) == (tmp_path / "spec" / "tester_sweeps").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert trim.shared_folder(tmp_path, "model_points") == tmp_path / "model_points"


def test_once_makes_a_result_once_and_not_after_an_error(tmp_path):
    shared = tmp_path / "shared"
    with pytest.raises(RuntimeError):
        with trim.once(shared) as missing:
            assert missing
            raise RuntimeError("simulation failed")
    with trim.once(shared) as missing:
        assert missing
    with trim.once(shared) as missing:
        assert not missing


# ----------------------------------------------------------------------------
# Full-scale step of the trim bench
# ----------------------------------------------------------------------------

def write_step(path, before, after, tau, start=trim.STEP_START, end=850e-9):
    """A step record of the trim deck: the outputs at before, then an
    exponential approach to after from start; the inputs move by a tenth of
    the outputs, and the capacitors follow the outputs."""
    time = np.concatenate((np.linspace(0, start, 51), start + np.geomspace(1e-12, end - start, 2000)))
    output = np.where(time <= start, before, after + (before - after) * np.exp(-(time - start) / tau))
    source = output / 10
    write_wrdata(path, time, [0.9 + source / 2, 0.9 - source / 2, 0.9 + output / 2, 0.9 - output / 2,
                              0.9 + output / 2, 0.9 - output / 2])


def test_full_scale_reads_a_known_step(tmp_path):
    record = tmp_path / "step.txt"
    tau = 20e-9
    write_step(record, -0.8, 0.8, tau)
    size, settle = trim.full_scale(record)
    assert size == pytest.approx(1.6, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(1.6 / trim.FULL_BAND), rel=1e-3)


def test_full_scale_band_is_absolute(tmp_path):
    # a step a tenth smaller settles to the same 0.8 mV later than to 0.1 % of itself
    record = tmp_path / "step.txt"
    tau = 20e-9
    write_step(record, -0.08, 0.08, tau)
    size, settle = trim.full_scale(record)
    assert size == pytest.approx(0.16, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(0.16 / trim.FULL_BAND), rel=1e-3)


def test_full_scale_gain_from_the_source(tmp_path):
    record = tmp_path / "step.txt"
    write_step(record, -0.388, 0.388, 10e-9)
    assert trim.full_scale_gain(record, 0.4) == pytest.approx(1.94, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        trim.full_scale_gain(record, 0.1)


@pytest.mark.parametrize("text", ["", "1e-9 0.5 oops\n", "0 1 2\n1e-9 1 2 3\n"])
def test_full_scale_rejects_garbled_records(tmp_path, text):
    record = tmp_path / "step.txt"
    record.write_text(text)
    with pytest.raises(measure.MeasureError):
        trim.full_scale(record)


def test_full_scale_rejects_an_unsettled_record(tmp_path):
    record = tmp_path / "step.txt"
    write_step(record, -0.8, 0.8, 200e-9)
    with pytest.raises(measure.MeasureError):
        trim.full_scale(record)
