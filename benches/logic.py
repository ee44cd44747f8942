# ----------------------------------------------------------------------------
# logic.py : trim register testbench in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "riecomp_trim.sv", ROOT / "tests" / "logic" / "riecomp_trim_tb.sv"]
FIGURES = ["checks", "failures", "unknown_outputs"]
SHOWN   = 20      # failure lines repeated here; simulation.log has them all


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"logic.py: {command[0]} failed (exit {done.returncode}); see {folder / log}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "riecomp_trim_tb.vvp",
         *map(str, SOURCES)], folder, "compile.log")
    output = run(["vvp", "-n", "riecomp_trim_tb.vvp"], folder, "simulation.log")

    # The testbench must reach its summary, each figure printed once.
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", output)
        if len(found) != 1:
            sys.exit(f"logic.py: the testbench printed {name} {len(found)} times; see {folder / 'simulation.log'}")
        values[name] = int(found[0])
    if values["checks"] == 0:
        sys.exit("logic.py: the testbench made no check")

    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN]:
        print(line.replace("=", ":"))
    if len(failed) > SHOWN:
        print(f"... {len(failed) - SHOWN} more failure lines in {folder / 'simulation.log'}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
