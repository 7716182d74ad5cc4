"""Batch ngspice runs for the benches: one deck, one process, one log."""

import os
import re
import resource
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|doanalyses:(?! pause requested)|"
    r"unable to open|no such command|could not find|undefined parameter|too (few|many) parameters|"
    r"operating point could not be simulated",
    re.IGNORECASE | re.MULTILINE)

ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)


TRAP = "option method=trap xmu=0.5"


def paused_run(careful):
    """Run the deck's own analysis, pausing 2 ps in to leave Gear for plain trap and, after a careful start,
    the careful chgtol. An option changed in a pause reaches only the deck's own analysis."""
    return ["stop when time > 2p", "run", "delete all", *(["option chgtol=1e-15"] if careful else []), TRAP, "resume"]


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """The corner that the sign-off command hands to a bench, from its environment."""
    name: str
    vdd: float
    vcc: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
        if missing:
            raise SimulationError("not started by the sign-off command: " + ", ".join(missing) + " unset")
        return cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_VCC"]),
                   float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_HEADER"]),
                   Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))


def deck(title, corner, bodies, params, control, hierarchy=("circuits/ring.sp",), pseudo_transient=None,
         careful=False, transient=None, start_step=None):
    """A plain deck: models and cells from the corner, the upper levels, the bench body and its control block.

    With pseudo_transient (its length, as "600n") the operating point comes from a pseudo-transient straight
    away, because Newton's method finds none once the latches of the detector, divider and converter sit in
    one netlist, nor for the line deck at ss_125C and ff_m40C once its supplies have a source impedance.
    The bandgap needs about 60 ns to settle from it, and the gate line of the pump's trim DAC about 500 ns.
    A careful start takes 50 ps steps at tight tolerances, which the whole IP needs and which costs the
    smaller decks twice the CPU. start_step (as "250p") overrides the start's step alone.

    With transient (the arguments of a tran command) the deck holds that analysis as its own .tran, and
    a "run" line in control starts it. In a careful deck that run pauses 2 ps in and goes on at chgtol
    1e-15, which saves a quarter of the whole IP's Newton iterations. ngspice applies an option changed
    during a pause only to the deck's own analysis, never to one that a tran command started. The start
    itself fails at 1e-15 at ff_m40C. At ngspice's default of 1e-14 the transient took half the
    iterations, but it ended in NaN at tt_27C, and the ring ran 0.2 % slower than at 1e-16.
    """
    if "run" in control and not transient:
        raise ValueError("a deck that runs its own analysis needs that analysis")
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}",
             *(f".include {ROOT / path}" for path in hierarchy),
             *(f".param {name}={value}" for name, value in params.items()),
             *(f".include {ROOT / body}" for body in bodies),
             # The default reltol leaves about 2 ps of numerical jitter on the ring in every reference
             # period, half the period-error limit. The detector's latches find no operating point at the
             # default gmin; 1e-10 S moves at most 0.2 nA a junction, far below the pump's DC on VCTRL.
             f".options method={'gear' if pseudo_transient else 'trap'} xmu=0.5 reltol=1e-4 gmin=1e-10",
             # KLU takes about 40 % less CPU on the whole-IP deck, but its Newton operating point fails
             # on the line deck where Sparse 1.3 finds one, so only the pseudo-transient decks use it.
             *([".options klu"] if pseudo_transient else []),
             # At the default abstol and chgtol the whole IP's start collapsed its step 24 to 32 ns in,
             # while the bias came up, at every corner, and steps of 300 ps and more lost it too.
             *([".options abstol=1e-13 chgtol=1e-16"] if careful else []),
             *([f".tran {transient}"] if transient else []),
             ".control",
             # Every transient takes plain trap (xmu 0.5), because Gear and a damped trap both slow the ring
             # and damp its memory of the last edge. Gear at 5 ps ran it 0.8 % slow, and trap with xmu 0.4
             # 0.4 % slow at 1.5 ps, where plain trap is within 0.1 ps of its converged period at 3 ps.
             # An option set before a tran command reaches its pseudo-transient too, which stalls under
             # trap in the injection deck, so decks with their own analysis start in Gear and change at a
             # pause. With the TR-6 line bias and the drain-switched pump the whole IP's pseudo-transient
             # went to NaN at its first step in 100 ps steps at tt_27C, and got through in 50 ps steps.
             *([f"optran 0 0 0 {start_step or ('50p' if careful else '1n')} {pseudo_transient} 0"]
               if pseudo_transient else []),
             *([TRAP] if pseudo_transient and not transient else []),
             *(line for command in control for line in (paused_run(careful) if command == "run" else [command])),
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run(name, text, folder, strict=True):
    """Run one deck in the folder and return its log. Any error in the log fails the run, unless the
    caller checks each result itself (strict=False)."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    # The CPU is the process's own, from wait4, because benches run decks side by side in threads
    # and the children's total would count a neighbour's run that ended meanwhile.
    with tempfile.TemporaryFile() as output, tempfile.TemporaryFile() as errors:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = ""
        for stream in (output, errors):
            stream.seek(0)
            log += stream.read().decode(errors="replace")
    (folder / f"{name}.log").write_text(log)
    print(f"{name}: {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    found = FAILURE.search(log) if strict else None
    if process.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return log


def child_cpu():
    """CPU seconds of every child process that has ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Messages of a start that lost its way: the pseudo-transient's own failure, and a Newton failure in
# the first picoseconds of the analysis, which stops the run at its pause.
START_FAILURES = ("Transient op failed", "Too many iterations without convergence")


def started(name, make_deck, folder, retry_step):
    """Run the deck that make_deck(start_step) writes, with the deck's own start step (None) and, when the
    start fails, once more from retry_step."""
    try:
        return run(name, make_deck(None), folder)
    except SimulationError:
        log = Path(folder) / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not any(message in text for message in START_FAILURES):
            raise
    print(f"{name}: the start failed, so it runs again from {retry_step} steps", flush=True)
    return run(name, make_deck(retry_step), folder)

