"""ngspice runs for the benches and the sizing script."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import kit_root

TIMEOUT = 600
RUN_SECONDS = 1800

# A NaN in a device's state or the kit's temperature limiting message voids a run, even one that ends.
# Under selft = 1 a dummy npn13G2 with every terminal on one net prints "The temperature limiting function
# received NaN" and goes on, so a run can finish with figures that rest on a NaN.
VOIDING = re.compile(r"\bnan\b|limiting function|simulation interrupted|simulation\(s\) aborted|"
                     r"timestep too small", re.IGNORECASE)


def voiding_lines(log):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in log.splitlines() if VOIDING.search(line)]


def check_log(log, where):
    """Fail a run whose log holds a NaN, a limiting message or an early stop."""
    found = voiding_lines(log)
    if found:
        raise LevelwakeError(f"the ngspice log of {where} holds {len(found)} voiding lines, first: {found[0]!r}")


def check_run_log(folder):
    """check_log on a run folder's log: run.log where signoff ran the deck, ngspice.log where run_ngspice did."""
    for name in ("run.log", "ngspice.log"):
        path = Path(folder) / name
        if path.is_file():
            check_log(path.read_text(errors="replace"), path)
            return path
    raise LevelwakeError(f"{folder} holds no ngspice log (run.log or ngspice.log)")


def run_ngspice(folder, deck, timeout=TIMEOUT):
    """Run a deck in a fresh folder with the kit's .spiceinit and one thread; its log goes to ngspice.log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise LevelwakeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LevelwakeError(f"ngspice did not finish {folder} within {timeout} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return result


def run(folder, deck, outputs, timeout=RUN_SECONDS):
    """Run a deck in its own folder and return the paths of the traces it must write."""
    result = run_ngspice(folder, deck, timeout)
    paths = [Path(folder) / name for name in outputs]
    if result.returncode != 0 or not all(path.is_file() for path in paths):
        raise LevelwakeError(f"ngspice failed in {folder} (exit {result.returncode}); see its ngspice.log")
    check_log(result.stdout + result.stderr, folder)
    return result, paths


def signoff_deck(path, parameters=None, lines=None):
    """A bench deck with signoff's header and netlist included after its title, its .param line set,
    and each line whose first word is a key of lines replaced by that entry."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise LevelwakeError(f"{missing.args[0]} is not set: run this bench from signoff") from None
    text = Path(path).read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    replaced = set()
    for line in text[1:]:
        if parameters and line.startswith(".param "):
            line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        word = line.split()[0] if line.split() else ""
        if lines and word in lines:
            line = lines[word]
            replaced.add(word)
        body.append(line)
    missing = set(lines or {}) - replaced
    if missing:
        raise LevelwakeError(f"{path} has no line for {', '.join(sorted(missing))}")
    return "\n".join([text[0]] + body) + "\n"
