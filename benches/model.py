# ----------------------------------------------------------------------------
# model.py : model parameters from block simulations, then prediction
# ----------------------------------------------------------------------------
# Every block simulation runs at the point's corner on the cells that signoff
# supplies. The trimmed code is chosen at the tester's conditions as the
# trim command chooses it.

import contextlib
import io
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import loopgain
import step
import trim
from riecomp import measure
from riecomp import model

TRANSFER_POINTS = 17
SETTLE_RECORD   = 450e-9    # s, end of trim_step.sp's transient
SMALL_STEP      = trim.TEST_STEP    # V differential at the source, 100 mV at the outputs

# open_loop.sp timing, with the slewing window and the release
OPEN_SLEW_START = 100e-9    # tup
OPEN_SLEW_TIME  = 44e-9     # tslew

LOOP_CONTROL = """
.control
set num_threads=1
set numdgt=12
ac dec 40 1k 1g
wrdata loop_voltage.txt v(xp) v(xn) v(outp) v(outn)
wrdata loop_feedback.txt v(outp) v(outn) v(sump) v(sumn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 1k 1g
wrdata loop_current.txt i(vprp) i(vprn)
.endc
"""

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def trimmed_code(folder, head):
    """Smallest code with Q at or below trim.Q_MAX from the tester's sweep,
    as the trim bench chooses it."""
    q_by_code, _ = trim.sweep(folder, head)
    for code, q in zip(trim.CODES, q_by_code):
        print(f"q_code{code} = {q:.4f}")
    return measure.smallest_code(q_by_code, trim.Q_MAX)


def point_jobs(folder, head, code):
    """The point's block simulations and the transistors' two steps."""
    def step_deck(name, size):
        values = {"vin_start": -size / 2, "vin_end": size / 2, "code": code}
        control = trim_step_control(f"{name}.txt")
        return (folder, name, trim.deck("trim_step.sp", f"riecomp model {name} step", head, values, control),
                [f"{name}.txt"])
    return [
        step_deck("large", trim.MAIN_STEP),
        step_deck("small", SMALL_STEP),
        (folder, "loop", trim.deck("loop.sp", "riecomp model loop gain", head, {"code": code}, LOOP_CONTROL),
         ["loop_voltage.txt", "loop_feedback.txt", "loop_current.txt"]),
        (folder, "open", trim.deck("open_loop.sp", "riecomp model open loop", head, {"code": code}),
         ["open_loop.txt"]),
        (folder, "closed", trim.deck("closed.sp", "riecomp model closed stage", head, {"code": code}),
         ["density.txt"]),
    ]


def trim_step_control(record):
    return f"""
.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn
tran 0.05n {SETTLE_RECORD * 1e9:g}n
wrdata {record} v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
"""


def loop_gain(folder):
    """Loop gain, and the feedback network's transfer from the outputs to
    the input pins in the same run."""
    freq, gain = loopgain.paired(folder / "loop_voltage.txt", folder / "loop_current.txt", "differential")
    other, vectors = measure.read_vectors(folder / "loop_feedback.txt", ["outp", "outn", "sump", "sumn"],
                                          complex_values=True)
    loopgain._same_grid(freq, other, folder / "loop_voltage.txt", folder / "loop_feedback.txt")
    transfer = (vectors["sump"] - vectors["sumn"]) / (vectors["outp"] - vectors["outn"])
    return freq, gain, transfer


def open_loop(folder):
    time, vectors = measure.read_vectors(folder / "open_loop.txt", ["pinp", "pinn", "outp", "outn"])
    window = (OPEN_SLEW_START + model.OPEN_SETTLE, OPEN_SLEW_START + OPEN_SLEW_TIME - model.OPEN_TAIL)
    return model.open_record(time, vectors["pinp"], vectors["pinn"], vectors["outp"], vectors["outn"],
                             window, OPEN_SLEW_START + OPEN_SLEW_TIME)


def closed_stage(folder):
    """DC transfer of the closed stage and its noise density."""
    source, output = model.read_transfer(folder / "closed.log", TRANSFER_POINTS)
    freq, vectors = measure.read_vectors(folder / "density.txt", ["density"])
    return source, output, freq, vectors["density"]


def compared(loop, slewing, gain, size, record):
    """Settling and overshoot of the transistors' step and of the model's."""
    _, _, settle, _, rise = step.figures(record, trim.STEP_START)
    stimulus = model.StepInput(-size / 2, size / 2, trim.STEP_START, 2e-9, SETTLE_RECORD)
    model_settle, model_rise = model.settling(loop, slewing, gain, stimulus)
    return settle, rise, model_settle, model_rise


# ----------------------------------------------------------------------------
# Parameters, prediction and comparison
# ----------------------------------------------------------------------------

def main():
    """Figures of the point, computed once for points of equal header and
    netlist (a corner's own temperature is also one of its temperatures)
    and printed again for the others."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tester_head = trim.header(os.environ["SIGNOFF_TRIM_TEMP"], os.environ["SIGNOFF_TRIM_VDD"])
    point_head = trim.header()
    shared = trim.shared_folder(folder, "model_points") / trim.content_key(point_head + tester_head)
    figures = shared / "figures.txt"
    with trim.once(shared) as missing:
        if missing:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                point(folder, tester_head, point_head)
            figures.write_text(printed.getvalue())
    print(figures.read_text(), end="")


def point(folder, tester_head, point_head):
    code, q = trimmed_code(folder, tester_head)
    trim.simulate_all(point_jobs(folder, point_head, code))
    freq, gain, feedback = loop_gain(folder)
    source, output, noise_freq, density = closed_stage(folder)
    record = open_loop(folder)

    # parameters, none from a closed-loop step
    end = model.band_end(freq, gain)
    beta, feedback_pole = model.fit_feedback(freq, feedback, end)
    loop = model.fit_loop_gain(freq, gain, feedback_pole)
    transfer = model.fit_transfer(source, output)
    slewing, slope, jump = model.fit_open_loop(loop, beta, record)

    # predictions
    large = compared(loop, slewing, transfer.a1, trim.MAIN_STEP, folder / "large.txt")
    small = compared(loop, slewing, transfer.a1, SMALL_STEP, folder / "small.txt")
    sndr, tone = model.sndr_db(transfer, loop, noise_freq, density)
    sampled = (model.noise_power(noise_freq, density, noise_freq[0], model.SAMPLE_RATE / 2)
               + model.noise_power(noise_freq, density, model.SAMPLE_RATE / 2, noise_freq[-1]))
    fitted = loop(2j * math.pi * freq)
    lag = slewing.rate / loop.p2 - loop.tz * slewing.rate - slewing.release

    print(f"code = {code}")
    print(f"q = {q:.4f}")
    print(f"loop_t0_db = {20 * math.log10(loop.t0):.3f}")
    print(f"p1_khz = {loop.p1 / (2 * math.pi) / 1e3:.3f}")
    print(f"p2_mhz = {loop.p2 / (2 * math.pi) / 1e6:.3f}")
    print(f"zero_mhz = {1 / (2 * math.pi * loop.tz) / 1e6:.3f}")
    print(f"feedback_pole_mhz = {feedback_pole / (2 * math.pi) / 1e6:.3f}")
    print(f"beta = {beta:.5f}")
    print(f"fu_mhz = {measure.crossover(freq, fitted) / 1e6:.3f}")
    print(f"pm_deg = {measure.phase_margin(freq, fitted):.2f}")
    print(f"open_slope_v_per_us = {slope / 1e6:.3f}")
    print(f"open_jump_mv = {jump * 1e3:.2f}")
    print(f"slew_v_per_us = {slewing.rate / 1e6:.3f}")
    print(f"release_mv = {slewing.release / 2 * 1e3:.2f}")
    print(f"lag_mv = {lag / 2 * 1e3:.2f}")
    print(f"closed_gain = {transfer.a1:.5f}")
    print(f"cubic_per_v2 = {transfer.a3 / transfer.a1:.6f}")
    print(f"hd3_dc_db = {model.harmonic_distortion_db(transfer, model.TONE_AMPLITUDE / transfer.a1):.2f}")
    print(f"noise_sampled_uvrms = {sampled ** 0.5 * 1e6:.2f}")
    print(f"tone_khz = {tone / 1e3:.4f}")
    for name, (settle, rise, model_settle, model_rise) in (("", large), ("small_", small)):
        print(f"{name}overshoot_pct = {rise * 100:.4f}")
        print(f"{name}model_overshoot_pct = {model_rise * 100:.4f}")
        print(f"{name}transistor_settle_ns = {settle * 1e9:.3f}")
        print(f"{name}settle_ns = {model_settle * 1e9:.3f}")
        label = "settle_error_pct" if name == "" else "small_error_pct"
        print(f"{label} = {abs(model_settle - settle) / settle * 100:.3f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model.py: {error}")
