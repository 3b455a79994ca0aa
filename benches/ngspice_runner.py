"""ngspice runner of the command benches."""

from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path
from typing import Callable, Iterable, TypeVar

ROOT = Path(__file__).resolve().parents[1]
# The maximum step of each attempt: 10 ns, then 10 % shorter, then 10 % longer. The rerun is a
# guard: chgtol=1e-17 (signoff/lufsd.toml) cured the "timestep too small" stops, and no run
# with it and 10 ns has needed a second attempt (20 ns did); 10 ns reads the loop's
# frequency within 0.01 % of 5 ns (doc/benches.md, "Solver options").
TMAX = ("10n", "9n", "11n")
# The corner and row parameters signoff sets as SIGNOFF_<NAME> (a row's `at`, such as vcm or
# ftsweep) reach a deck as `.param NAME=VALUE` behind its body, for every NAME the deck itself
# declares with a top-level .param (its default). These are signoff's own variables, never
# deck parameters:
SIGNOFF_OWN = {"corner", "process", "vdd", "temp", "seed", "dir", "header", "netlist", "tmax"}
DECK_PARAM = re.compile(r"^\.param\s+(.*)$", re.I)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "rhigh", "rsil")
STOP = "timestep too small"
# ngspice's own lines that start with "error" but void nothing: a deck that has no
# analysis line in the netlist part runs its .control section only.
HARMLESS = ("no simulations run", "incomplete or empty netlist")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

T = TypeVar("T")


class SimError(RuntimeError):
    """ngspice failed in a way no rerun addresses, or on every attempt."""


class Stopped(SimError):
    """ngspice stopped a transient with 'timestep too small'."""


# ---- what a log says ----

def errors(text: str) -> list[str]:
    """ngspice's error lines, the harmless ones left out."""
    out = []
    for line in text.splitlines():
        low = line.lower().lstrip()
        if low.startswith(("error", "fatal")) and not any(h in low for h in HARMLESS):
            out.append(line.strip())
        elif "simulation interrupted due to error" in low:
            out.append(line.strip())
    return out


def stopped(text: str) -> bool:
    return STOP in text.lower()


def analysis_temps(text: str) -> list[str]:
    """Temperatures of the analyses ngspice ran, in order, as it printed them."""
    return re.findall(r"Doing analysis at TEMP = ([-\d.]+)", text)


def op_fallbacks(text: str) -> int:
    """How many operating points ngspice solved by its transient fallback (gmin and source
    stepping failed; the point is then a transient's end, possibly a latch left
    metastable or a sweep point off its neighbours)."""
    return text.count("Transient op started")


# ---- decks ----

def deck_body(path: Path) -> tuple[str, list[str]]:
    """Title and body of a plain deck (everything between the title and .end), its
    relative includes of benches/ and spice/ made absolute."""
    lines = path.read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimError(f"{path}: no .end line")
    body = [re.sub(r"^\.include\s+(benches|spice)/", f".include {ROOT}/\\1/", line)
            for line in lines[1:ends[-1]]]
    return lines[0], body


def deck_params(body: list[str]) -> list[str]:
    """Names the deck declares with top-level .param lines, less signoff's own variables."""
    names = []
    for line in body:
        m = DECK_PARAM.match(line.strip())
        if m:
            for name in re.findall(r"([A-Za-z_]\w*)\s*=", m.group(1)):
                if name.lower() not in SIGNOFF_OWN and name.lower() not in names:
                    names.append(name.lower())
    return names


def write_deck(source: Path, folder: Path, name: str, tmax: str,
               extra: Iterable[str] = ()) -> Path:
    """SOURCE with the corner's header and cells in front and `.param tmax=TMAX`, the
    corner's parameters and EXTRA lines behind the body, written as FOLDER/NAME.sp."""
    title, body = deck_body(source)
    tail = [f".param tmax={tmax}"]
    for p in deck_params(body):
        value = os.environ.get(f"SIGNOFF_{p.upper()}")
        if value:
            tail.append(f".param {p}={float(value)}")
    tail += list(extra)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(
        [title, f".include {os.environ['SIGNOFF_HEADER']}",
         f".include {os.environ['SIGNOFF_NETLIST']}", *body, *tail, ".end", ""]))
    return deck


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_steps(source: Path) -> tuple[str, ...]:
    """The maximum steps of a deck's attempts: its own `.param tmax=X` (X, then 10 % shorter,
    then 10 % longer), or one attempt where the deck names no tmax (a rerun would repeat
    the same run)."""
    m = re.search(r"^\.param\b.*?\btmax\s*=\s*([-+\d.eE]+)([a-zA-Z]*)", source.read_text(),
                  flags=re.M | re.I)
    if not m:
        return TMAX[:1]
    unit = m.group(2).lower()[:1]
    if unit and unit not in SUFFIX:
        raise SimError(f"{source}: tmax = {m.group(0)!r} is not a time")
    x = float(m.group(1)) * SUFFIX.get(unit, 1.0)
    return tuple(f"{x * k * 1e9:.4g}n" for k in (1.0, 0.9, 1.1))


# ---- batch runs ----

def run_batch(make_deck: Callable[[str], Path], folder: Path, name: str,
              steps: tuple[str, ...] = TMAX) -> tuple[str, str]:
    """Run the deck make_deck(tmax) writes, with the rerun rule over `steps` (one step:
    no rerun, for a deck whose transients do not take tmax). Returns (log text, how)."""
    for attempt, tmax in enumerate(steps, start=1):
        deck = make_deck(tmax)
        log = folder / f"{name}.log"
        with log.open("w") as fh:
            # line-buffered stdout, so that ngspice's notes (stderr) stay in order with
            # the deck's echo lines (a point's log is the text before its echo)
            proc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                  stdout=fh,
                                  stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        (folder / f"{name}_attempt{attempt}.log").write_text(text)
        if stopped(text):
            continue
        errs = errors(text)
        if errs:
            raise SimError(f"ngspice: {errs[0]}")
        if proc.returncode != 0:
            raise SimError(f"ngspice exited {proc.returncode}")
        return text, f"attempt {attempt} of {len(steps)}, maximum step {tmax}"
    raise SimError(f"ngspice stopped with '{STOP}' on all {len(steps)} attempts"
                   + ("" if len(steps) > 1 else
                      " (the deck takes no {tmax}: a rerun would repeat the same run)"))


# ---- pipe mode ----

class Pipe:
    """One ngspice process in pipe mode; one command at a time, echo-fenced."""

    def __init__(self, deck: Path, log: Path):
        self.log = log.open("w")
        self.text: list[str] = []
        self.proc = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=deck.parent, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.count = 0
        self.running = False  # a transient is paused and may be resumed
        self.cmd("echo loaded")

    def cmd(self, line: str) -> list[str]:
        self.count += 1
        fence = f"__lufsd_done_{self.count}__"
        self.proc.stdin.write(f"{line}\necho {fence}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                raise SimError(f"ngspice ended during '{line}'")
            self.log.write(text)
            if text.strip() == fence:
                break
            out.append(text)
        self.text += out
        joined = "".join(out)
        if stopped(joined):
            self.running = False
            raise Stopped(f"'{line}': {STOP}")
        errs = errors(joined)
        if errs:
            raise SimError(f"'{line}': {errs[0]}")
        return out

    def tran(self, tmax: str, tstop: float, until: float) -> list[str]:
        """Start a transient to tstop, paused at the first point after `until`."""
        self.cmd("delete all")
        self.cmd(f"stop when time > {until:.9g}")
        out = self.cmd(f"tran {tmax} {tstop:.9g}")
        self.running = True
        return out

    def run_until(self, until: float) -> list[str]:
        """Resume the paused transient to the first point after `until`."""
        if not self.running:
            raise SimError("no paused transient to resume")
        self.cmd("delete all")
        self.cmd(f"stop when time > {until:.9g}")
        return self.cmd("resume")

    def close(self) -> None:
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
        finally:
            self.log.close()


def with_reruns(job: Callable[[str, int], T]) -> tuple[T, int, str]:
    """Run job(tmax, attempt) with the rerun rule: a Stopped job starts again with the
    next maximum step, at most twice more. Returns (result, attempt, tmax)."""
    for attempt, tmax in enumerate(TMAX, start=1):
        try:
            return job(tmax, attempt), attempt, tmax
        except Stopped:
            if attempt == len(TMAX):
                raise
    raise AssertionError("not reached")


# ---- what ran, and the figures ----

def devices(netlist: Path) -> tuple[int, int]:
    """Subcircuits and kit device instances in the cells file signoff supplied: its own
    lines (the schematic is written inline) and the files it includes (layouts)."""
    text = netlist.read_text()
    for f in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, flags=re.M | re.I):
        text += "\n" + Path(f).read_text()
    cells = count = 0
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            cells += 1
        elif tokens[0][0] in "xX" and any(t in KIT_DEVICES for t in tokens[1:]):
            count += 1
    if count == 0:
        raise SimError(f"{netlist}: no kit device instance: nothing in transistors was simulated")
    return cells, count


def simulated(how: str, temps: Iterable[str], what: str = "") -> str:
    """The `simulated:` line: corner, netlist, device count, the temperatures ngspice
    used. Raises SimError where ngspice names no analysis temperature."""
    temps = sorted(set(temps), key=float)
    if not temps:
        raise SimError("the log names no analysis temperature: nothing was simulated")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ncells, ndev = devices(netlist)
    seed = os.environ.get("SIGNOFF_SEED", "")
    line = (
        f"simulated: corner {os.environ.get('SIGNOFF_CORNER', '?')} "
        f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C), "
        f"{'sample seed ' + seed if seed else 'nominal'}; ngspice at {', '.join(temps)} C; "
        f"{how}; netlist {netlist.name}: {ncells} subcircuits, {ndev} kit device instances"
    )
    if what:
        line += f"; {what}"
    print(line)
    return line


def fig(name: str, value: float) -> None:
    """Print one figure; a value that is not a finite number is refused."""
    v = float(value)
    if not math.isfinite(v):
        raise SimError(f"figure {name} is {value!r}, not a number")
    print(f"{name} = {v:.6g}")


def figures(text: str) -> list[tuple[str, float]]:
    """The `name = number` lines of a deck's log, in order. A line of that form whose
    value is not a finite number (a failed measure, an unset vector) raises SimError."""
    out = []
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.group(1), m.group(2)
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise SimError(f"unparsed figure line: {line.strip()!r}")
        out.append((name, float(value)))
    return out
