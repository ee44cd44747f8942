# ----------------------------------------------------------------------------
# model.py : error and noise model fitted to the transistors
# ----------------------------------------------------------------------------
# Every block simulation runs at the point's corner on the cells that signoff
# supplies. The trimmed code is chosen at the tester's conditions as the
# trim command chooses it.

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
SETTLE_RECORD   = 450e-9    # s, end of step.sp's transient

CODE_CONTROL = """
.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn
tran 0.05n 400n
wrdata sweep.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
"""

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def trimmed_code(folder, head):
    """Smallest code with Q at or below trim.Q_MAX from the tester's step.

    Q falls as the code rises, and the codes above the first one that meets
    the limit can't change the smallest, so they are not simulated.
    """
    small = {"vin_start": -trim.TEST_STEP / 2, "vin_end": trim.TEST_STEP / 2}
    q_by_code = []
    for code in trim.CODES:
        text = trim.deck("trim_step.sp", "riecomp model trim sweep", head, {**small, "code": code},
                         CODE_CONTROL)
        trim.simulate(folder, f"sweep{code}", text, ["sweep.txt"])
        *_, rise = step.figures(folder / "sweep.txt", trim.STEP_START)
        q_by_code.append(measure.q_from_overshoot(rise))
        print(f"q_code{code} = {q_by_code[-1]:.4f}")
        if q_by_code[-1] <= trim.Q_MAX:
            break
    return measure.smallest_code(q_by_code, trim.Q_MAX)


def large_step(folder, head, code):
    """The transistors' 0.8 V output step: settling, overshoot, mid slope."""
    values = {"vin_start": -trim.MAIN_STEP / 2, "vin_end": trim.MAIN_STEP / 2, "code": code}
    text = trim.deck("trim_step.sp", "riecomp model large step", head, values)
    trim.simulate(folder, "large", text, ["step.txt"])
    time, output, settle, _, rise = step.figures(folder / "step.txt", trim.STEP_START)
    _, vectors = measure.read_vectors(folder / "step.txt", ["inp", "inn", "outp", "outn", "holdp", "holdn"])
    initial = (vectors["outp"] - vectors["outn"])[time <= trim.STEP_START][-1]
    slope = model.mid_slope(time, output, trim.STEP_START, initial)
    return settle, rise, slope


def loop_gain(folder, head, code):
    text = trim.deck("loop.sp", "riecomp model loop gain", head, {"code": code})
    trim.simulate(folder, "loop", text, ["loop_voltage.txt", "loop_current.txt"])
    return loopgain.paired(folder / "loop_voltage.txt", folder / "loop_current.txt", "differential")


def closed_stage(folder, head, code):
    """DC transfer of the closed stage and its noise density."""
    text = trim.deck("closed.sp", "riecomp model closed stage", head, {"code": code})
    trim.simulate(folder, "closed", text, ["density.txt"])
    source, output = model.read_transfer(folder / "closed.log", TRANSFER_POINTS)
    freq, vectors = measure.read_vectors(folder / "density.txt", ["density"])
    return source, output, freq, vectors["density"]


# ----------------------------------------------------------------------------
# Fit and comparison
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tester_head = trim.header(os.environ["SIGNOFF_TRIM_TEMP"], os.environ["SIGNOFF_TRIM_VDD"])
    point_head = trim.header()

    code, q = trimmed_code(folder, tester_head)
    settle, rise, slope = large_step(folder, point_head, code)
    freq, gain = loop_gain(folder, point_head, code)
    source, output, noise_freq, density = closed_stage(folder, point_head, code)

    # parameters
    loop = model.fit_loop_gain(freq, gain)
    transfer = model.fit_transfer(source, output)
    stimulus = model.StepInput(-trim.MAIN_STEP / 2, trim.MAIN_STEP / 2, trim.STEP_START,
                               2e-9, SETTLE_RECORD)
    slewing = model.fit_slewing(loop, transfer.a1, stimulus, slope, rise)

    # predictions
    model_settle, model_rise = model.settling(loop, slewing, transfer.a1, stimulus)
    sndr, tone = model.sndr_db(transfer, loop, noise_freq, density)
    sampled = (model.noise_power(noise_freq, density, noise_freq[0], model.SAMPLE_RATE / 2)
               + model.noise_power(noise_freq, density, model.SAMPLE_RATE / 2, noise_freq[-1]))
    fitted = loop(2j * math.pi * freq)

    print(f"code = {code}")
    print(f"q = {q:.4f}")
    print(f"loop_t0_db = {20 * math.log10(loop.t0):.3f}")
    print(f"p1_khz = {loop.p1 / (2 * math.pi) / 1e3:.3f}")
    print(f"p2_mhz = {loop.p2 / (2 * math.pi) / 1e6:.3f}")
    print(f"zero_mhz = {1 / (2 * math.pi * loop.tz) / 1e6:.3f}")
    print(f"fu_mhz = {measure.crossover(freq, fitted) / 1e6:.3f}")
    print(f"pm_deg = {measure.phase_margin(freq, fitted):.2f}")
    print(f"slew_v_per_us = {slewing.rate / 1e6:.3f}")
    print(f"release_mv = {slewing.release / 2 * 1e3:.2f}")
    print(f"release_at_limit = {int(abs(slewing.release) >= model.RELEASE_LIMIT)}")
    print(f"closed_gain = {transfer.a1:.5f}")
    print(f"cubic_per_v2 = {transfer.a3 / transfer.a1:.6f}")
    print(f"hd3_dc_db = {model.harmonic_distortion_db(transfer, model.TONE_AMPLITUDE / transfer.a1):.2f}")
    print(f"noise_sampled_uvrms = {sampled ** 0.5 * 1e6:.2f}")
    print(f"tone_khz = {tone / 1e3:.4f}")
    print(f"overshoot_pct = {rise * 100:.4f}")
    print(f"model_overshoot_pct = {model_rise * 100:.4f}")
    print(f"transistor_settle_ns = {settle * 1e9:.3f}")
    print(f"settle_ns = {model_settle * 1e9:.3f}")
    print(f"settle_error_pct = {abs(model_settle - settle) / settle * 100:.3f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model.py: {error}")
