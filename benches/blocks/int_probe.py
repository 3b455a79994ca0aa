"""Integrator bench with the CM loop's probe."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import run_deck  # noqa: E402
from ngspice_runner import SimError  # noqa: E402

DECK = "benches/blocks/int.sp"
SINKS = ("XSP", "XSN")  # lufsd_int's CM sinks, gates on the CM feedback line Z
# Middlebrook's probe: Z cut before the sinks' gates (ZG) by a 0 V source, a 0 A source into
# ZG; int.sp sets their AC values. Only this bench's copy of the netlist carries it: in the
# product a 0 V source there stopped the model bench's operating points at ss_cold.
PROBE = ("VPRB Z ZG dc 0 ac 0", "IPRB 0 ZG dc 0 ac 0")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)


def inlined(path: Path) -> str:
    """The cells file with its .include lines replaced by the files they name."""
    return INCLUDE.sub(lambda m: Path(m.group(1)).read_text(), path.read_text())


def probed(text: str) -> str:
    """The netlist with the probe between lufsd_int's Z and its sinks' gates."""
    m = re.search(r"^\.subckt\s+lufsd_int\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise SimError("no .subckt lufsd_int in the netlist")
    lines, cut = m.group(0).splitlines(), 0
    for k, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].upper() in SINKS:
            if len(tok) < 3 or tok[2].upper() != "Z":
                raise SimError(f"lufsd_int: {tok[0]}'s gate is not Z: {line.strip()!r}")
            tok[2] = "ZG"
            lines[k] = " ".join(tok)
            cut += 1
    if cut != len(SINKS):
        raise SimError(f"lufsd_int: found {cut} of the sinks {', '.join(SINKS)}")
    lines[-1:-1] = PROBE
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = folder / "cells_probed.spice"
        netlist.write_text(probed(inlined(Path(os.environ["SIGNOFF_NETLIST"]))))
    except (SimError, OSError, KeyError) as exc:
        print(f"error: int: {exc}", file=sys.stderr)
        return 1
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    return run_deck.main(["run_deck.py", DECK])


if __name__ == "__main__":
    sys.exit(main())
