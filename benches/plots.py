# ----------------------------------------------------------------------------
# plots.py : datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import loopgain
import step
from riecomp import measure

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS    = ("tt", "ss_cold", "ff_hot")
TEMPS      = (-40, 27, 85)
COLOURS    = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
STEP_START = 50e-9
THD_FREQ   = 100e3
THD_CYCLES = 2
DPI        = 80


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def folder(runs, bench, corner, temp=None):
    name = corner if temp is None else f"{corner}_temp_{temp}"
    path = runs / bench / name
    if not path.is_dir():
        raise measure.MeasureError(f"no run folder {path}")
    return path


def printed(path, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{path} holds {len(found)} values of {name}")
    return float(found[0])


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: wrote {path}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def step_corners(runs, out):
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in ("tt", "ss_cold"):
        record = folder(runs, "step", corner) / "step.txt"
        time, output, settle, _, _ = step.figures(record, STEP_START)
        shown = time >= STEP_START - 20e-9
        final = output[-max(1, len(output) // 50):].mean()
        label = f"{corner}: {settle * 1e9:.0f} ns"
        whole.plot((time[shown] - STEP_START) * 1e9, output[shown], color=COLOURS[corner], label=label)
        detail.plot((time[shown] - STEP_START) * 1e9, (output[shown] - final) * 1e3, color=COLOURS[corner])
    detail.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    detail.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    detail.set_ylim(-6.4, 6.4)
    detail.set_xlim(-20, 250)
    whole.set_ylabel("sampled output, V")
    detail.set_ylabel("error, mV (0.1 % band dashed)")
    detail.set_xlabel("time after the input step, ns")
    whole.legend(title="settling to 0.1 %")
    whole.set_title("0.8 V differential step, code 4")
    for axis in (whole, detail):
        axis.grid(True, alpha=0.3)
    save(figure, out / "step_corners.png")


def loop_gain(runs, corner, temp):
    path = folder(runs, "trim", corner, temp)
    freq, gain = loopgain.paired(path / "loop_voltage.txt", path / "loop_current.txt", "differential")
    return freq, gain, int(printed(path / "command.log", "code"))


def loop_bode_nyquist(runs, out):
    bode, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    nyquist, plane = plt.subplots(figsize=(5.2, 5.2))
    for corner in CORNERS:
        for temp in TEMPS:
            freq, gain, code = loop_gain(runs, corner, temp)
            margin = measure.phase_margin(freq, gain)
            style = {-40: ":", 27: "-", 85: "--"}[temp]
            label = f"{corner} {temp} C, code {code}, PM {margin:.1f} deg"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner])
            plane.plot(gain.real, gain.imag, style, color=COLOURS[corner], label=label)
    magnitude.set_ylabel("|T|, dB")
    phase.set_ylabel("phase of T, deg")
    phase.set_xlabel("frequency, Hz")
    magnitude.legend(fontsize=6)
    magnitude.set_title("Differential loop gain at the trimmed code")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(bode, out / "loop_bode.png")

    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 200))
    plane.plot(circle.real, circle.imag, color="grey", linewidth=0.8)
    plane.plot([-1], [0], "kx")
    plane.set_xlim(-2, 1)
    plane.set_ylim(-2, 1)
    plane.set_aspect("equal")
    plane.set_xlabel("Re T")
    plane.set_ylabel("Im T")
    plane.set_title("Nyquist plot near -1, trimmed code")
    plane.grid(True, alpha=0.3)
    plane.legend(fontsize=6, loc="upper left")
    save(nyquist, out / "loop_nyquist.png")


def common_mode_loop(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        path = folder(runs, "cmfb", corner, 27)
        for code, style in ((0, "-"), (7, "--")):
            freq, gain = loopgain.single(path / f"cmfb_voltage{code}.txt", path / f"cmfb_current{code}.txt")
            label = f"{corner}, code {code}, PM {printed(path / 'post.log', f'pm_code{code}_deg'):.1f} deg"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], label=label)
            phase.semilogx(freq, np.degrees(np.angle(gain)), style, color=COLOURS[corner])
    magnitude.set_ylabel("|T|, dB")
    phase.set_ylabel("phase of T, deg")
    phase.set_xlabel("frequency, Hz")
    magnitude.legend(fontsize=7)
    magnitude.set_title("Common-mode loop gain at 27 C")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "cm_loop.png")


def q_against_code(runs, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        log = folder(runs, "trim", corner, 27) / "command.log"
        codes = np.arange(8)
        q = np.array([printed(log, f"q_code{code}") for code in codes])
        resolved = q > 0
        trimmed = int(printed(log, "code"))
        axis.plot(codes[resolved], q[resolved], "o-", color=COLOURS[corner], label=f"{corner}, trims to {trimmed}")
        axis.plot([trimmed], [q[trimmed]], "s", color=COLOURS[corner], markersize=10, fillstyle="none")
    axis.axhspan(0.5, 0.6, color="grey", alpha=0.15)
    axis.set_xlabel("trim code")
    axis.set_ylabel("closed-loop pole Q")
    axis.set_title("Q against code at 27 C and 1.8 V (no point: no overshoot, Q at or below 0.5)")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, out / "q_code.png")


def thd_spectrum(runs, out, corner="ss_cold", temp=85):
    path = folder(runs, "thd", corner, temp)
    time, vectors = measure.read_vectors(path / "thd.txt", ["outp", "outn", "holdp", "holdn", "clk"])
    output = vectors["outp"] - vectors["outn"]
    duration = THD_CYCLES / THD_FREQ
    points = 4096
    grid = time[-1] - duration + duration * np.arange(points) / points
    samples = np.interp(grid, time, output)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    level = 20 * np.log10(np.maximum(spectrum / spectrum[THD_CYCLES], 1e-12))
    harmonics = np.arange(1, 10)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.bar(harmonics, level[THD_CYCLES * harmonics] + 140, bottom=-140, width=0.4)
    axis.set_xlabel("harmonic of 100 kHz")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    thd = printed(path / "post.log", "thd_db")
    axis.set_title(f"1.6 Vpp output at {corner}, {temp} C, code 7: THD {thd:.1f} dB")
    axis.grid(True, alpha=0.3)
    save(figure, out / "thd_spectrum.png")


def noise_density(runs, out, temp=85):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        path = folder(runs, "noise", corner, temp)
        for code, style in ((0, "-"), (7, "--")):
            freq, vectors = measure.read_vectors(path / f"noise{code}.txt", ["density"])
            axis.loglog(freq, vectors["density"] * 1e9, style, color=COLOURS[corner], label=f"{corner}, code {code}")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("output noise, nV/rtHz")
    axis.set_title(f"Differential output noise density at {temp} C")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "noise_density.png")


def model_against_transistors(runs, out):
    figure, (large, small, overshoot) = plt.subplots(3, 1, figsize=(6.4, 7.0), sharex=True)
    labels, positions = [], []
    for index, (corner, temp) in enumerate((c, t) for c in CORNERS for t in TEMPS):
        log = folder(runs, "model", corner, temp) / "command.log"
        labels.append(f"{corner}\n{temp} C")
        positions.append(index)
        for axis, prefix in ((large, ""), (small, "small_")):
            axis.bar(index - 0.2, printed(log, f"{prefix}transistor_settle_ns"), 0.4, color="tab:blue",
                     label="transistors" if index == 0 else None)
            axis.bar(index + 0.2, printed(log, f"{prefix}settle_ns"), 0.4, color="tab:orange",
                     label="model" if index == 0 else None)
        overshoot.bar(index - 0.2, printed(log, "overshoot_pct"), 0.4, color="tab:blue")
        overshoot.bar(index + 0.2, printed(log, "model_overshoot_pct"), 0.4, color="tab:orange")
    large.set_ylabel("0.8 V step,\nsettling, ns")
    small.set_ylabel("100 mV step,\nsettling, ns")
    overshoot.set_ylabel("0.8 V step,\novershoot, %")
    overshoot.axhline(0.1, color="gray", linewidth=0.8)
    overshoot.set_xticks(positions, labels, fontsize=7)
    large.legend()
    large.set_title("Settling to 0.1 % at the trimmed code: model against the transistors")
    for axis in (large, small, overshoot):
        axis.grid(True, axis="y", alpha=0.3)
    save(figure, out / "model.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from the run folders of a sign-off run.")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/riecomp/spec"),
                        help="spec folder of a signoff run of the riecomp configuration")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()

    step_corners(arguments.runs, arguments.out)
    loop_bode_nyquist(arguments.runs, arguments.out)
    common_mode_loop(arguments.runs, arguments.out)
    q_against_code(arguments.runs, arguments.out)
    thd_spectrum(arguments.runs, arguments.out)
    noise_density(arguments.runs, arguments.out)
    model_against_transistors(arguments.runs, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plots.py: {error}")
