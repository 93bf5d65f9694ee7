"""Whole-circuit decks run side by side"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMMON = ROOT / "benches" / "adc_common.spice"

# Lines of an ngspice log that void its results
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open input file|Undefined parameter")


class RunError(RuntimeError):
    """An ngspice run failed, so its records are not to be read."""


def signoff_inputs():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set: run this bench through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return header, netlist, folder


def whole_circuit_deck(title, header, netlist, folder, parameters, additions=""):
    """A deck of the common whole-circuit bench with the given parameters and lines added before its end, its cosim
    model linked into the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    model = ROOT / "build" / "rtl" / "sar_cosim.vvp"
    if not model.is_file():
        raise RunError(f"{model} is missing: run make rtl")

    # Link the compiled logic, because ngspice lowers the case of a path in sim_args
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)

    # Put the logic's netlist in place of its include, with the linked model, and root the other includes
    logic = (ROOT / "spice" / "sar_logic.spice").read_text().replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp")
    common = COMMON.read_text().replace(".include $ROOT/spice/sar_logic.spice", logic).replace("$ROOT", str(ROOT))
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    overrides = f".param {settings}\n" if settings else ""
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{common}\n{overrides}{additions}.end\n"


def run_one(folder, deck, finished=None):
    """Run one deck in its folder with a single ngspice thread, and return its log.

    finished, if given, is called with the folder and the run's ngspice CPU seconds once the run has passed.
    """
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    started = time.time()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{folder.name}: ngspice ended with {returncode} after {time.time() - started:.0f} s, "
          f"ngspice CPU {cpu:.1f} s", file=sys.stderr)
    if returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {returncode}")
    found = FAILURE.search(text)
    if found:
        raise RunError(f"{folder}: ngspice reported '{found.group(0).strip()}'")
    if finished is not None:
        finished(folder, cpu)
    return text


def run_side_by_side(jobs, workers, finished=None):
    """Run (folder, deck) pairs, at most workers at once, and fail if any run failed."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(run_one, folder, deck, finished) for folder, deck in jobs]
    errors = [future.exception() for future in futures if future.exception()]
    if errors:
        raise RunError("; ".join(str(error) for error in errors))
    return [future.result() for future in futures]
