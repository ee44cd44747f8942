# ----------------------------------------------------------------------------
# trim.py : trim code from a 50 mV step sweep, then its margin and settling
# ----------------------------------------------------------------------------
# The code is chosen at the tester's conditions (the corner's process and
# passives, trim_temp, trim_vdd) and then checked at the point's own
# temperature and supply.

import concurrent.futures
import contextlib
import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loopgain
import step
from riecomp import measure

CODES       = range(8)
Q_MAX       = 0.6
TEST_STEP   = 0.05    # V differential at the inputs, tester's step
MAIN_STEP   = 0.4     # V differential at the inputs, 0.8 V at the outputs
FULL_SCALE  = 1.6     # V differential at the outputs, -0.8 V to +0.8 V
FULL_BAND   = 0.8e-3  # V, 0.1 % of the 0.8 V output step
STEP_START  = 50e-9   # tstep of trim_step.sp
STAGE       = HERE.parent / "spice" / "riecomp.sp"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SWEEP_CONTROL = """
.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  save inp inn outp outn holdp holdn
  tran 0.05n 400n
  wrdata sweep{$code}.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
end
.endc
"""

FULL_CONTROL = """
.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn
tran 0.05n 850n
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
"""

PARALLEL = 4    # ngspice runs at once, one thread each


def header(temperature=None, supply=None):
    """The corner's models and parameters, optionally at other conditions."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature}", text)
        if count != 1:
            raise measure.MeasureError("the header has no single .temp line")
    if supply is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={supply}", text)
        if count != 1:
            raise measure.MeasureError("the header has no single .param vdd line")
    return text


def stage():
    """riecomp's own top level over the cells in $SIGNOFF_NETLIST."""
    lines = [line for line in STAGE.read_text().splitlines() if not line.lower().startswith(".include")]
    return f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n" + "\n".join(lines)


def deck(bench, title, head, parameters, control=None):
    """A bench deck under the corner's header, with its parameters set.

    The deck's include of the stage becomes the cells that signoff supplies,
    its other includes are made absolute, and the header's parameters are
    repeated last, because the deck sets vdd and the common modes of its own.
    """
    text = (HERE / bench).read_text()
    body = []
    for line in text.splitlines()[1:]:
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if match:
            target = (HERE / match.group(1)).resolve()
            body.append(stage() if target == STAGE.resolve() else f".include \"{target}\"")
        elif line.strip().lower() != ".end":
            body.append(line)
    body = "\n".join(body)

    if control is not None:
        body, count = re.subn(r"(?ims)^\.control$.*?^\.endc$", control.strip(), body)
        if count != 1:
            raise measure.MeasureError(f"{bench} has no single .control section")
    settings = "\n".join(f".param {name}={value}" for name, value in parameters.items())
    fixed = "\n".join(line for line in head.splitlines() if line.startswith(".param"))
    return f"{title}\n{head}\n{body}\n\n{settings}\n{fixed}\n.end\n"


def simulate_all(jobs):
    """Runs simulate() on each (folder, name, text, outputs), PARALLEL at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for done in [pool.submit(simulate, *job) for job in jobs]:
            done.result()


def simulate(folder, name, text, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    for output in outputs:
        if not (folder / output).exists():
            raise measure.MeasureError(f"{name} wrote no {output}")


# ----------------------------------------------------------------------------
# Sweep and check
# ----------------------------------------------------------------------------

def shared_folder(folder, name="tester_sweeps"):
    """A folder of results that the points of one run share: beside the
    bench folders when signoff runs the bench (SIGNOFF_DIR is
    <check>/<bench>/<point>), or inside folder otherwise."""
    run = os.environ.get("SIGNOFF_DIR")
    if run:
        return Path(run).resolve().parents[1] / name
    return Path(folder) / name


def content_key(text):
    """Digest of a deck and of the netlist in SIGNOFF_NETLIST, comments
    left out, so that equal simulations share one key whatever folder they
    run in."""
    def content(lines):
        return "\n".join(line for line in lines.splitlines() if not line.startswith("*"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        cells = content(netlist.read_text())
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}") from None
    deck_text = content(text).replace(str(netlist), "netlist")
    return hashlib.sha256(f"{cells}\n{deck_text}".encode()).hexdigest()[:16]


@contextlib.contextmanager
def once(shared):
    """Holds the lock of a shared folder and yields whether its result is
    still to be made. It is marked made when the block ends without error,
    so a point that waited on the lock reads what the first one made."""
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        missing = not (shared / "done").exists()
        yield missing
        if missing:
            (shared / "done").write_text("")


def tester_header():
    return header(os.environ["SIGNOFF_TRIM_TEMP"], os.environ["SIGNOFF_TRIM_VDD"])


def sweep(folder, head):
    """Q of every code from the 50 mV step under head, and the step records.

    The records hold v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn) at the
    simulator's own time points, with the step at STEP_START.

    The sweep depends on the corner alone, so the trim, tester and model
    benches of one run share it. It is simulated once per deck and netlist
    content, in a folder beside the benches' own, while the others wait.
    """
    small = {"vin_start": -TEST_STEP / 2, "vin_end": TEST_STEP / 2}
    text = deck("trim_step.sp", "riecomp trim sweep", head, small, SWEEP_CONTROL)
    shared = shared_folder(folder) / content_key(text)
    records = [shared / f"sweep{code}.txt" for code in CODES]
    with once(shared) as missing:
        if missing:
            simulate(shared, "sweep", text, [record.name for record in records])

    q_by_code = []
    for record in records:
        *_, rise = step.figures(record, STEP_START)
        q_by_code.append(measure.q_from_overshoot(rise))
    return q_by_code, records


def held_step(record):
    """Time, sampled differential output, the output's level just before
    the step and its final level, from a step record."""
    time, _, output, initial = step.held(record, STEP_START)
    final, _ = measure.final_level(time, output)
    return time, output, initial, final


def full_scale_gain(record, source_step):
    """Gain from the source, read from the sampled output of a step of
    source_step volts differential at the source."""
    _, _, initial, final = held_step(record)
    gain = (final - initial) / source_step
    if not 1.5 < gain < 2.5:
        raise measure.MeasureError(f"{record}: gain {gain:.4g} from the source is not near two")
    return gain


def full_scale(record):
    """Measured size and settling time to FULL_BAND of the full-scale step."""
    time, output, initial, final = held_step(record)
    size = final - initial
    settle = measure.settling_time(time, output, STEP_START, band=FULL_BAND / abs(size), initial=initial)
    return size, settle


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tester_head = tester_header()
    point_head = header()
    small = {"vin_start": -TEST_STEP / 2, "vin_end": TEST_STEP / 2}
    large = {"vin_start": -MAIN_STEP / 2, "vin_end": MAIN_STEP / 2}

    # Q of every code at the tester's conditions
    q_by_code, _ = sweep(folder, tester_head)
    for code in CODES:
        print(f"q_code{code} = {q_by_code[code]:.4f}")
    code, q = measure.smallest_code(q_by_code, Q_MAX)

    # the chosen code at the point's own temperature and supply, and the
    # common-mode crossover at code 0, the fastest, against the trimmed loop
    # The small step writes its own step.txt, so it runs in a folder of its own.
    small_folder = folder / "small"
    small_folder.mkdir(exist_ok=True)
    simulate_all([
        (folder, "settle", deck("trim_step.sp", "riecomp trim settling", point_head,
                                {**large, "code": code}), ["step.txt"]),
        (small_folder, "settle_small", deck("trim_step.sp", "riecomp trim small step", point_head,
                                            {**small, "code": code}), ["step.txt"]),
        (folder, "loop", deck("loop.sp", "riecomp trim loop gain", point_head, {"code": code}),
         ["loop_voltage.txt", "loop_current.txt"]),
        (folder, "common", deck("cmfb.sp", "riecomp trim common-mode loop", point_head, {}),
         ["cmfb_voltage0.txt", "cmfb_current0.txt"]),
    ])
    _, _, settle, _, rise = step.figures(folder / "step.txt", STEP_START)
    _, _, settle_small, _, _ = step.figures(small_folder / "step.txt", STEP_START)

    # The full-scale step from -0.8 V to +0.8 V at the outputs, its source
    # set from the gain of the 0.8 V step, which moves with the resistor
    # corner. The sampling capacitors hold -0.8 V from the track phase
    # before the step.
    source_gain = full_scale_gain(folder / "step.txt", MAIN_STEP)
    full_folder = folder / "full"
    full_folder.mkdir(exist_ok=True)
    half = FULL_SCALE / 2 / source_gain
    simulate(full_folder, "settle_full", deck("trim_step.sp", "riecomp trim full-scale step", point_head,
                                              {"vin_start": -half, "vin_end": half, "code": code},
                                              FULL_CONTROL), ["step.txt"])
    full_step, settle_full = full_scale(full_folder / "step.txt")

    freq, gain = loopgain.paired(folder / "loop_voltage.txt", folder / "loop_current.txt", "differential")
    margin = measure.phase_margin(freq, gain)
    unity = measure.crossover(freq, gain)

    freq, common = loopgain.single(folder / "cmfb_voltage0.txt", folder / "cmfb_current0.txt")
    common_unity = measure.crossover(freq, common)

    print(f"code = {code}")
    print(f"q = {q:.4f}")
    print(f"fu_mhz = {unity / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"overshoot_pct = {rise * 100:.4f}")
    print(f"settle_small_ns = {settle_small * 1e9:.3f}")
    print(f"fullscale_step_v = {full_step:.4f}")
    print(f"settle_full_ns = {settle_full * 1e9:.3f}")
    print(f"cm_fu_code0_mhz = {common_unity / 1e6:.3f}")
    print(f"cm_ratio = {common_unity / unity:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim.py: {error}")
