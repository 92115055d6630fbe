"""Reduced cases of the XSPICE state overflow that ended the margin run under KLU"""

import argparse
import subprocess
from pathlib import Path

RUNS = Path(__file__).resolve().parents[2] / "build" / "study" / "xspice_states"

ENVELOPE = "venv env 0 pwl(0 0 0.83m 0 0.830001m 1 1 1)"
CARRIER = "brf rfs 0 v = 0.0336*sin(6.283185307179586*1meg*time)*v(env)\nrrf rfs rf 50\ncrf rf 0 10p"
SINE = "vrf rfs 0 sin(0 0.0336 1meg)\nrrf rfs 0 50"
CLOCK = ("agrid env clk clock\n.model clock square(cntl_array=[0 1] freq_array=[1e-9 4e+06] out_low=0 out_high=1 "
         "duty_cycle=0.5 rise_time=6.25e-08 fall_time=6.25e-08)\nrclk clk 0 1k")
GAIN = "agrid env clk amp\n.model amp gain(gain=2)\nrclk clk 0 1k"
BACKWARD_EULER = "option method=gear maxord=1"
GEAR_2 = "option method=gear maxord=2"

# name: (circuit, solver, integration)
CASES = {
    "clock_rc_klu": (f"{ENVELOPE}\n{CARRIER}\n{CLOCK}", "option klu", BACKWARD_EULER),
    "clock_rc_sparse": (f"{ENVELOPE}\n{CARRIER}\n{CLOCK}", "", BACKWARD_EULER),
    "clock_rc_klu_gear2": (f"{ENVELOPE}\n{CARRIER}\n{CLOCK}", "option klu", GEAR_2),
    "clock_sine_klu": (f"{ENVELOPE}\n{SINE}\n{CLOCK}", "option klu", BACKWARD_EULER),
    "clock_alone_klu": (f"{ENVELOPE}\n{CLOCK}", "option klu", BACKWARD_EULER),
    "gain_sine_klu": (f"{ENVELOPE}\n{SINE}\n{GAIN}", "option klu", BACKWARD_EULER),
    "rc_klu": (f"{ENVELOPE}\n{CARRIER}", "option klu", BACKWARD_EULER),
}

DECK = """* {name}
{circuit}

.control
set num_threads=1
{solver}
{integration}
tran 0.1u 1.25m 0 2u
.endc
.end
"""


def run(name, valgrind):
    """Write one case, run it and return its exit code, data rows and invalid writes."""
    circuit, solver, integration = CASES[name]
    folder = RUNS
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, circuit=circuit, solver=solver, integration=integration))

    # Run under memcheck when asked, one thread
    command = ["ngspice", "-b", deck.name]
    if valgrind:
        command = ["valgrind", "--redzone-size=256", f"--log-file={name}.valgrind"] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace", timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    rows = [line.split(":")[-1].strip() for line in result.stdout.splitlines() if "No. of Data Rows" in line]
    invalid = ""
    if valgrind:
        invalid = str((folder / f"{name}.valgrind").read_text().count("Invalid write"))
    return result.returncode, rows[-1] if rows else "-", invalid


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--valgrind", action="store_true", help="run every case under valgrind memcheck")
    parser.add_argument("names", nargs="*", help="cases to run (all unless told)")
    arguments = parser.parse_args()

    print(f"{'case':22s} {'exit':>5s} {'rows':>7s} {'invalid writes':>15s}", flush=True)
    for name in arguments.names or CASES:
        code, rows, invalid = run(name, arguments.valgrind)
        print(f"{name:22s} {code:5d} {rows:>7s} {invalid:>15s}", flush=True)


if __name__ == "__main__":
    main()
