# ----------------------------------------------------------------------------
# tester.py : production trim search against the corner sweep
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

# One BLAS thread, because CI runs benches side by side
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import trim
from riecomp import measure

# The grid's phase against the peak is not set by the tester, because the
# peak moves with corner and code, so the search runs at every delay of the
# grid in 1 ns steps and the worst agreement is kept.
SAMPLE_INTERVAL = 10e-9     # s, the tester's sample grid
SAMPLE_DELAYS   = tuple(1e-9 * step for step in range(10))   # s, grid after the step's start
FINAL_FROM      = 300e-9    # s, samples from here on give the final level
PILOT           = 32
REPEAT_BOUND    = 1024
SIGMAS          = 3.0
NOISE_SEED      = 1


# ----------------------------------------------------------------------------
# Noise density at the sampling capacitors
# ----------------------------------------------------------------------------
# The switches are held in track (track_state.sp) for the operating point,
# so the density includes the sampling switch's own noise, which reaches
# past 1 GHz and is kept to 10 GHz.

NOISE_CONTROL = """
.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  noise v(holdp,holdn) vsp dec 20 1k 10g
  setplot noise1
  wrdata noise{$code}.txt onoise_spectrum
  destroy all
end
.endc
"""


def noise_densities(folder, head):
    outputs = [f"noise{code}.txt" for code in trim.CODES]
    text = trim.deck("noise.sp", "riecomp tester noise density", head, {}, NOISE_CONTROL)
    trim.simulate(folder, "noise", text, outputs)
    densities = []
    for output in outputs:
        frequency, vectors = measure.read_vectors(folder / output, ["onoise_spectrum"])
        densities.append((frequency, vectors["onoise_spectrum"]))
    return densities


# ----------------------------------------------------------------------------
# Tester readings
# ----------------------------------------------------------------------------

# The stage is linear at 50 mV, so each repeat is the sweep's noiseless
# record of the code plus noise drawn on the sample grid.

class Code:
    """Sampled noiseless step of one code, with its noise on the same grid."""

    def __init__(self, record, density, delay, generator, fit):
        time, vectors = measure.read_vectors(record, ["inp", "inn", "outp", "outn", "holdp", "holdn"])

        # The capacitors hold an older sample until the step, so the level
        # before it is read at the outputs, as the sweep reads it.
        signal = np.where(time <= trim.STEP_START,
                          vectors["outp"] - vectors["outn"],
                          vectors["holdp"] - vectors["holdn"])
        grid, samples = measure.sample(time, signal, SAMPLE_INTERVAL, trim.STEP_START + delay)
        kept = grid >= trim.STEP_START + delay - SAMPLE_INTERVAL
        self.time = grid[kept]
        self.samples = samples[kept]
        self.covariance = measure.noise_covariance(*density, SAMPLE_INTERVAL, self.time.size)
        self.generator = generator
        self.fit = fit

    def draw(self, count):
        return self.samples + measure.noise_records(self.covariance, count, self.generator)

    def reading(self, samples):
        return measure.sampled_overshoot(self.time, samples, trim.STEP_START, FINAL_FROM, fit=self.fit)

    def step_size(self):
        before = self.samples[self.time <= trim.STEP_START][-1]
        return abs(self.samples[self.time >= FINAL_FROM].mean() - before)


def search(records, densities, delay, fit):
    """Binary search for the smallest code that reads Q <= Q_MAX.

    Returns the code and the decisions taken, as (code, decision, step size).
    """
    threshold = measure.overshoot_from_q(trim.Q_MAX)
    decisions = []
    low, high = 0, len(records)
    while low < high:
        code = (low + high) // 2
        generator = np.random.default_rng([NOISE_SEED, code, round(delay * 1e12)])
        reader = Code(records[code], densities[code], delay, generator, fit)
        decision = measure.averaged_decision(reader.draw, reader.reading, threshold,
                                             PILOT, REPEAT_BOUND, SIGMAS)
        decisions.append((code, decision, reader.step_size()))
        if decision.below:
            high = code
        else:
            low = code + 1
    if low == len(records):
        raise measure.MeasureError(f"no code reads Q <= {trim.Q_MAX} on the tester")
    return low, decisions


def closest(decisions):
    """The decision nearest its threshold, as (code, decision, step size)."""
    if not decisions:
        raise measure.MeasureError("the search took no decision")
    return min(decisions, key=lambda entry: entry[1].margin)


def worst_search(searches, sweep_code):
    """The search of (delay, code, decisions) furthest from the sweep.

    Searches are ranked by their code's distance from the sweep's code, then
    by their unresolved decisions, then by the smallest margin of any of
    their decisions. The first search wins a tie.
    """
    def rank(entry):
        _, code, decisions = entry
        unresolved = sum(not decision.resolved for _, decision, _ in decisions)
        return abs(code - sweep_code), unresolved, -closest(decisions)[1].margin

    if not searches:
        raise measure.MeasureError("no search to rank")
    worst = None
    for entry in searches:
        if worst is None or rank(entry) > rank(worst):
            worst = entry
    return worst


# ----------------------------------------------------------------------------
# Search against the sweep
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    head = trim.tester_header()

    q_by_code, records = trim.sweep(folder, head)
    sweep_code, _ = measure.smallest_code(q_by_code, trim.Q_MAX)
    densities = noise_densities(folder, head)

    # The peak is read from the spline. The three-point parabola, which
    # misreads the stage's narrow peak at some grid delays, is printed beside it.
    searches = []
    for delay in SAMPLE_DELAYS:
        code, decisions = search(records, densities, delay, "spline")
        _, decision, size = closest(decisions)
        label = f"{delay * 1e9:.0f}ns"
        print(f"code_{label} = {code}")
        print(f"margin_mv_{label} = {decision.margin * size * 1e3:.4f}")
        print(f"repeats_{label} = {decision.repeats}")
        searches.append((delay, code, decisions))

    errors = [abs(search(records, densities, delay, "parabola")[0] - sweep_code)
              for delay in SAMPLE_DELAYS]
    print(f"parabola_code_error = {max(errors)}")
    print(f"parabola_misses = {sum(error > 0 for error in errors)}")

    delay, code, decisions = worst_search(searches, sweep_code)
    unresolved = sum(not decision.resolved for _, decision, _ in decisions)
    for visited, decision, _ in decisions:
        print(f"tester_q_code{visited} = {measure.q_from_overshoot(decision.reading):.4f}")
    margin_code, decision, size = closest(decisions)
    print(f"sweep_code = {sweep_code}")
    print(f"code = {code}")
    print(f"code_error = {abs(code - sweep_code)}")
    print(f"delay_ns = {delay * 1e9:.1f}")
    print(f"margin_code = {margin_code}")
    print(f"margin_mv = {decision.margin * size * 1e3:.4f}")
    print(f"sigma_mv = {decision.error * math.sqrt(decision.repeats) * size * 1e3:.4f}")
    print(f"repeats = {decision.repeats}")
    print(f"unresolved = {unresolved}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tester.py: {error}")
