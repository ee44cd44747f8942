# ----------------------------------------------------------------------------
# trim.py : trim code from a 50 mV step sweep, then its margin and settling
# ----------------------------------------------------------------------------
# The code is chosen at the tester's conditions (the corner's process and
# passives, trim_temp, trim_vdd) and then checked at the point's own
# temperature and supply.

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

CODES      = range(8)
Q_MAX      = 0.6
TEST_STEP  = 0.05     # V differential at the inputs, tester's step
MAIN_STEP  = 0.4      # V differential at the inputs, 0.8 V at the outputs
STEP_START = 50e-9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SOURCES = """
.include "@ROOT@/benches/adc_load.sp"

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* trim code
vt0   t0   0 {@B0@*vdd}
vt0b  t0b  0 {vdd-@B0@*vdd}
vt1   t1   0 {@B1@*vdd}
vt1b  t1b  0 {vdd-@B1@*vdd}
vt2   t2   0 {@B2@*vdd}
vt2b  t2b  0 {vdd-@B2@*vdd}
.csparam supply={vdd}
"""

STEP = """
* input step through the source impedance
.param vstep=@STEP@ tstep=@START@ tedge=2n
vsp   sp   0 pwl(0 {vicm-vstep/4} {tstep} {vicm-vstep/4} {tstep+tedge} {vicm+vstep/4})
vsn   sn   0 pwl(0 {vicm+vstep/4} {tstep} {vicm+vstep/4} {tstep+tedge} {vicm-vstep/4})
rsp   sp   inp 200
rsn   sn   inn 200

* ADC switch: previous sample, hold, then track from the step
vclk  clk  0 pwl(0 {vdd} {tstep-20n} {vdd} {tstep-20n+tedge} 0 {tstep} 0 {tstep+tedge} {vdd})
vclkb clkb 0 pwl(0 0 {tstep-20n} 0 {tstep-20n+tedge} {vdd} {tstep} {vdd} {tstep+tedge} 0)

xbias vdd vss ibias nbias ncasc pcasc bias
xota  vdd vss sump sumn outp outn vocm cm cm nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b ota
xfb   inp inn sump sumn outp outn vss feedback
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load
"""

QUIET = """
* quiet inputs, ADC switch tracking
vsp   sp   0 {vicm}
vsn   sn   0 {vicm}
rsp   sp   inp 200
rsn   sn   inn 200
vclk  clk  0 {vdd}
vclkb clkb 0 0
"""

LOOP = QUIET + """
* differential loop opened between the OTA outputs and their loads
xbias vdd vss ibias nbias ncasc pcasc bias
xota  vdd vss sump sumn xp xn vocm cm cm nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b ota
xfb   inp inn sump sumn outp outn vss feedback
vprp  outp xp dc 0 ac 1
vprn  outn xn dc 0 ac -1
iprp  0    xp dc 0 ac 0
iprn  0    xn dc 0 ac 0
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

.control
set num_threads=1
set numdgt=12
ac dec 40 1k 1g
wrdata loop_voltage.txt v(xp) v(xn) v(outp) v(outn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 1k 1g
wrdata loop_current.txt i(vprp) i(vprn)
.endc
"""

COMMON_LOOP = QUIET + """
* common-mode loop opened between cmo and cmi
xbias vdd vss ibias nbias ncasc pcasc bias
xota  vdd vss sump sumn outp outn vocm cmo cmi nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b ota
xfb   inp inn sump sumn outp outn vss feedback
vpr   cmi  cmo dc 0 ac 1
ipr   0    cmo dc 0 ac 0
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

.control
set num_threads=1
set numdgt=12
ac dec 40 100 1g
wrdata common_voltage.txt v(cmo) v(cmi)
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 100 1g
wrdata common_current.txt i(vpr)
.endc
"""

SWEEP_CONTROL = """
.control
set num_threads=1
set numdgt=12
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vt0  dc = bit0*supply
  alter vt0b dc = supply - bit0*supply
  alter vt1  dc = bit1*supply
  alter vt1b dc = supply - bit1*supply
  alter vt2  dc = bit2*supply
  alter vt2b dc = supply - bit2*supply
  tran 0.05n 400n
  wrdata sweep{$&code}.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
  let code = code + 1
end
.endc
"""

SETTLE_CONTROL = """
.control
set num_threads=1
set numdgt=12
tran 0.05n 450n
wrdata settle.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
"""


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


def deck(title, head, body, code):
    bits = {f"@B{bit}@": str((code >> bit) & 1) for bit in range(3)}
    text = f"{title}\n{head}\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{SOURCES}{body}\n.end\n"
    for key, value in {"@ROOT@": str(HERE.parent), **bits}.items():
        text = text.replace(key, value)
    return text


def simulate(folder, name, text, outputs):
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

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tester_head = header(os.environ["SIGNOFF_TRIM_TEMP"], os.environ["SIGNOFF_TRIM_VDD"])

    # Q of every code at the tester's conditions
    body = STEP.replace("@STEP@", str(TEST_STEP)).replace("@START@", str(STEP_START)) + SWEEP_CONTROL
    simulate(folder, "sweep", deck("riecomp trim sweep", tester_head, body, 0), [f"sweep{code}.txt" for code in CODES])
    q_by_code = []
    for code in CODES:
        *_, rise = step.figures(folder / f"sweep{code}.txt", STEP_START)
        q_by_code.append(measure.q_from_overshoot(rise))
        print(f"q_code{code} = {q_by_code[-1]:.4f}")
    code, q = measure.smallest_code(q_by_code, Q_MAX)

    # the chosen code at the point's own temperature and supply
    point_head = header()
    body = STEP.replace("@STEP@", str(MAIN_STEP)).replace("@START@", str(STEP_START)) + SETTLE_CONTROL
    simulate(folder, "settle", deck("riecomp trim settling", point_head, body, code), ["settle.txt"])
    _, _, settle, _, _ = step.figures(folder / "settle.txt", STEP_START)

    simulate(folder, "loop", deck("riecomp trim loop gain", point_head, LOOP, code), ["loop_voltage.txt", "loop_current.txt"])
    freq, gain = loopgain.paired(folder / "loop_voltage.txt", folder / "loop_current.txt", "differential")
    margin = measure.phase_margin(freq, gain)
    unity = measure.crossover(freq, gain)

    # common-mode crossover at code 0, the fastest, against the trimmed loop
    simulate(folder, "common", deck("riecomp trim common-mode loop", point_head, COMMON_LOOP, 0), ["common_voltage.txt", "common_current.txt"])
    freq, common = loopgain.single(folder / "common_voltage.txt", folder / "common_current.txt")
    common_unity = measure.crossover(freq, common)

    print(f"code = {code}")
    print(f"q = {q:.4f}")
    print(f"fu_mhz = {unity / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"cm_fu_code0_mhz = {common_unity / 1e6:.3f}")
    print(f"cm_ratio = {common_unity / unity:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim.py: {error}")
