"""ngspice runs of the lane's decks: one batch run in a folder, its exit status and logs checked, its CPU
time counted; the figures that a deck prints as `name = value`.

run(run_dir, env, deck="deck.cir", recovered_homotopy_ok=False) -> CPU seconds (user + system of the
  ngspice child). stdout goes to ngspice.log and stderr to ngspice.err (merged in one file, ngspice's
  block-buffered stdout and its unbuffered notes on stderr can split a printed figure in two). Raises
  NgspiceError on a non-zero exit or on a line of either log that matches LOG_ERRORS. With
  recovered_homotopy_ok, a "singular matrix" warning met while the operating point steps gmin or the
  sources passes when a later note says that the stepping completed (homotopy_warning_recovered);
  without it (the lane deck) every such line fails the run.
printed_figures(text, names) -> {name: value}; raises NgspiceError when one was not printed.
"""
import re
import resource
import subprocess
from pathlib import Path

LOG_ERRORS = [re.compile(p, re.I) for p in (
    r"\berror\b", r"timestep too small", r"simulation\(s\) aborted", r"no such vector",
    r"\bfatal\b", r"cannot recover", r"singular matrix")]


class NgspiceError(RuntimeError):
    """An ngspice run failed, or a figure it should have printed is missing."""


def homotopy_warning_recovered(lines, i):
    """True for a 'singular matrix' warning met while the operating point steps gmin or the sources,
    when a later note says that the stepping completed (before any analysis output): the operating
    point was then found."""
    if "singular matrix" not in lines[i].lower() or not lines[i].lower().startswith("warning"):
        return False
    for ln in lines[i + 1:]:
        low = ln.lower()
        if "stepping completed" in low:
            return True
        if "no. of data rows" in low or "error" in low:
            return False
    return False


def check_log(text, where, recovered_homotopy_ok=False):
    """Raises NgspiceError at the first line of a log that matches LOG_ERRORS (see run)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if recovered_homotopy_ok and homotopy_warning_recovered(lines, i):
            continue
        for p in LOG_ERRORS:
            if p.search(ln):
                raise NgspiceError(f"ngspice reported: {ln.strip()} (see {where})")


def run(run_dir, env, deck="deck.cir", recovered_homotopy_ok=False):
    run_dir = Path(run_dir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "ngspice.log", "w") as log, open(run_dir / "ngspice.err", "w") as err:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=err, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if rc != 0:
        raise NgspiceError(f"ngspice exited with {rc} (see {run_dir / 'ngspice.log'} and ngspice.err)")
    for fname in ("ngspice.log", "ngspice.err"):
        check_log((run_dir / fname).read_text(errors="replace"), run_dir / fname, recovered_homotopy_ok)
    return cpu


def printed_figures(text, names):
    """Figures printed as `name = number` in an ngspice log; raises when one is missing."""
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise NgspiceError(f"measure {n} did not run (not printed)")
        out[n] = float(m[-1])
    return out
