"""ngspice sessions: fill a deck template, run it in a run folder, parse every line of its output
(architecture, section 7).

Every output line is either ngspice's own known chatter, a `name = value` line, or a known note on the
kit's model cards; anything else fails the point it falls in, as does an error or convergence
message. A point whose marker `point = k` never comes has failed. The one bound in seconds is a hang
watchdog, far above any real session, that fails every point of a session still running when it expires.
"""
from __future__ import annotations

import ctypes
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources
from pathlib import Path

from . import tool


class SpiceError(Exception):
    """A session that cannot run at all: no ngspice, an unfilled template, a missing run folder."""


DECKS = resources.files("tracepi") / "decks"

# The hang watchdog of a session. The slowest sessions in our reports ran 3.2 s a point (the time-step
# study's reference step) and 0.71 s a point over the whole L sweep; this allows 120 s a point, plus ten
# minutes for the models to load, so that no real session comes near it.
HANG_SECONDS_BASE = 600
HANG_SECONDS_A_POINT = 120

_PLACEHOLDER = re.compile(r"\{(\w+)\}")


def template(name: str) -> str:
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} not found in {DECKS}")
    return path.read_text()


def fill(text: str, values: dict) -> str:
    """Replace every {name} of a template; a placeholder without a value is an error."""
    missing = sorted({m.group(1) for m in _PLACEHOLDER.finditer(text)} - set(values))
    if missing:
        raise SpiceError(f"template placeholders without a value: {', '.join(missing)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def deck(name: str, values: dict, points: list[dict], block_name: str | None = None) -> str:
    """The session deck: template `name`.sp with its point block (`name`.point.sp, or `block_name`.sp)
    once per point."""
    block = template(f"{block_name}.sp" if block_name else f"{name}.point.sp")
    body = "\n".join(fill(block, dict(p, k=k)).rstrip("\n") for k, p in enumerate(points))
    return fill(template(f"{name}.sp"), dict(values, points=body))


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice is not on PATH: no simulation can run")
    return exe


def _line_buffered() -> list[str]:
    exe = shutil.which("stdbuf")
    if not exe:
        raise SpiceError("stdbuf (coreutils) is not on PATH: ngspice's output could interleave")
    return [exe, "-oL", "-eL"]


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    out = tool.run([ngspice_exe(), "-v"], "ngspice -v", None, HANG_SECONDS_BASE, stdin=subprocess.DEVNULL,
                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True).stdout
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError(f"ngspice -v printed no version line: {out!r}")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w().#\[\]@:,%-]*)\s*=\s*({NUMBER})\s*$")
CHATTER = [re.compile(p) for p in (
    r"^\s*$",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: [^\n]*$",
    r"^Doing analysis at TEMP = ",
    r"^Using (SPARSE|KLU) ",
    r"^\s*Reference value :",
    r"^No\. of Data Rows : \d+$",
    r"^ngspice-\d+ done$",
    r"^Note: Simulation executed from \.control section",
    # a transient started from initial conditions (`uic`)
    r"^Operating point simulation skipped by 'uic',$",
    r"^\s*now using transient initial conditions\.$",
    # ngspice's own aid to a DC operating point that then converged; a failed stepping says
    # "failed" and fails the point.
    # The kit's BSIM-CMG cards name parameters that the compiled model does not take; ngspice says so
    # once per card when it loads them. These lines are the kit's, not a failure of a point.
    r"^Warning: Model issue on line \d+ :$",
    r"^  \.model [np]mos_\w+ bsimcmg_va ",
    r"^unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored$",
)]
FAILURE = re.compile(r"error|fail|timestep too small|singular|converge|abort|trouble|warning",
                     re.IGNORECASE)
# ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping: a stage that
# fails and a later stage that completes is a converged operating point, provided the point then
# prints its solution (a value, or a transient's data rows). FAx1_ASAP7_75t_R at FF, 0.77 V, 0 C: its
# A=B=CI=1 vector needs source stepping, and the operating point of its SN transients true gmin.
# A singular matrix met inside a stepping that then completes is the same: XNOR2xp5_ASAP7_75t_R at TT
# 0.20 V, B to Y with A=1, meets one in dynamic gmin stepping, which completes, and its transient runs.
# So is one met by the direct iteration, before the ladder starts: AOI22xp5_ASAP7_75t_R at TT 0.30 V,
# B1 to Y with A1=A2=0 and B2=1, meets one there, both gmin steppings fail, source stepping completes.
STEPPING_STARTED = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^Warning: (Dynamic gmin|True gmin) stepping failed$")
STEPPING_COMPLETED = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed$")
SINGULAR = re.compile(r"^Warning: singular matrix: ")
LADDER = ("dynamic gmin", "true gmin", "source")
SOLUTION = re.compile(r"^No\. of Data Rows : \d+$")


@dataclass
class Point:
    """What one point of a session printed: its values, and why it failed if it did."""
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.errors


def parse_output(text: str, npoints: int) -> list[Point]:
    """Split a session's output (stdout and stderr as one stream) into its points."""
    points = [Point() for _ in range(npoints)]
    bucket = Point()
    seen = set()
    gmin_failed: list = []     # (stage, line) of failed steppings not yet rescued by a later stage
    rescued: list = []         # rescued ones still waiting for the solution
    stepping = None            # the stage of the stepping under way
    for raw in text.splitlines():
        for line in raw.split("\r"):
            m = VALUE_LINE.match(line)
            if m and m.group(1) == "point":
                k = int(float(m.group(2)))
                if not 0 <= k < npoints or k in seen:
                    bucket.errors.append(f"unexpected marker {line.strip()!r}")
                    continue
                bucket.errors.extend(_unrescued(gmin_failed, rescued))
                gmin_failed, rescued, stepping = [], [], None
                seen.add(k)
                points[k] = bucket
                bucket = Point()
            elif m:
                bucket.values[m.group(1).lower()] = float(m.group(2))
                rescued = []
            elif SOLUTION.match(line):
                rescued = []
            elif (started := STEPPING_STARTED.match(line)):
                stepping = LADDER.index(started.group(1).lower())
            elif SINGULAR.match(line):
                # inside a stepping, ranked just below its own stage, so that the stage's own completion
                # rescues it; outside one, it is the direct iteration's failure that starts the ladder,
                # ranked below every stage, and fails the point unless a stepping then completes
                gmin_failed.append((stepping - 0.5 if stepping is not None else -1, line.strip()))
            elif (failed := STEPPING_FAILED.match(line)):
                gmin_failed.append((LADDER.index(failed.group(1).lower()), line.strip()))
                stepping = None
            elif (completed := STEPPING_COMPLETED.match(line)):
                stage = LADDER.index(completed.group(1).lower())
                rescued += [(k, text) for k, text in gmin_failed if k < stage]
                gmin_failed = [(k, text) for k, text in gmin_failed if k >= stage]
                stepping = None
            elif any(c.match(line) for c in CHATTER):
                continue
            elif FAILURE.search(line):
                bucket.errors.append(f"ngspice: {line.strip()}")
            else:
                bucket.errors.append(f"unparsed line: {line.strip()!r}")
    bucket.errors.extend(_unrescued(gmin_failed, rescued))
    for k in range(npoints):
        if k not in seen:
            points[k].errors.append("no output: the session ended before this point finished")
    if bucket.errors:   # lines after the last marker belong to no point: they fail the last one
        points[-1].errors.extend(bucket.errors)
    return points


def _unrescued(gmin_failed: list, rescued: list) -> list[str]:
    """The errors of a point's failed steppings that no later completed stepping and printed solution
    followed."""
    return ([f"ngspice: {line}" for _, line in gmin_failed]
            + [f"ngspice: {line}, then a later stepping completed but no solution was printed" for _, line in rescued])


PR_SET_PDEATHSIG = 1
_LIBC = ctypes.CDLL(None, use_errno=True)


def _die_with_parent(parent: int):
    """Run in the forked child before ngspice starts: the kernel sends it SIGKILL when the thread
    that started it dies, so that a worker killed with SIGKILL leaves no ngspice running."""
    def arm():
        if _LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
            raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
        if os.getppid() != parent:     # the parent died before the signal was armed
            os.kill(os.getpid(), signal.SIGKILL)
    return arm


def run(folder: Path, deck_text: str, npoints: int, name: str = "deck") -> tuple[list[Point], str]:
    """Run one ngspice session in `folder` (which holds .spiceinit); returns the points and the log."""
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"{folder}: run folder has no .spiceinit (the OSDI model would not load)")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    command = _line_buffered() + [ngspice_exe(), "-b", deck_path.name]
    hung = None
    with open(log_path, "w") as log:
        # One stream for both, stdout line-buffered, so that a message on stderr never lands in the
        # middle of a printed value and stays between the point markers it belongs to.
        try:
            proc = tool.run(command, "ngspice", log_path, hang_seconds(npoints), cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            preexec_fn=_die_with_parent(os.getpid()))
        except tool.ToolHang as error:
            hung = str(error)
    text = log_path.read_text(errors="replace")
    points = parse_output(text, npoints)

    # a hung session fails every point, and its message is not one that the cache keeps
    if hung:
        for p in points:
            p.errors.append(hung)
    elif proc.returncode != 0:
        for p in points:
            if p.ok:
                p.errors.append(f"ngspice exited with status {proc.returncode}")
    return points, text


def hang_seconds(npoints: int) -> float:
    """The watchdog of a session of `npoints` points."""
    return HANG_SECONDS_BASE + HANG_SECONDS_A_POINT * max(1, npoints)
