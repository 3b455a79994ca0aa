"""lufsd_osdac block bench."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from ngspice_runner import (  # noqa: E402
    SimError,
    analysis_temps,
    fig,
    run_batch,
    simulated,
    write_deck,
)

CODES = 64
CARRIES = (15, 31, 47)  # the step from code k to k + 1 crosses a carry of the ladder
POINT = re.compile(r"^osdac_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def points(text: str) -> tuple[np.ndarray, np.ndarray]:
    """I_d (nA) and supply current (uA) at each code; a fallback point raises SimError."""
    idc = np.full(CODES, np.nan)
    ivd = np.full(CODES, np.nan)
    segment: list[str] = []
    for line in text.splitlines():
        if line.startswith("osdac_point"):
            m = POINT.match(line.strip())
            if not m:
                raise SimError(f"unparsed line: {line.strip()!r}")
            try:
                k, i_d, i_v = int(float(m.group(1))), float(m.group(2)), float(m.group(3))
            except ValueError as exc:
                raise SimError(f"unparsed line: {line.strip()!r}") from exc
            if not 0 <= k < CODES or not np.isnan(idc[k]):
                raise SimError(f"code {k} out of range or printed twice")
            if any("Transient op started" in s for s in segment):
                raise SimError(f"code {k}: gmin and source stepping failed and ngspice solved "
                               "the point by its transient fallback")
            idc[k], ivd[k] = i_d, i_v
            segment = []
        else:
            segment.append(line)
    missing = [k for k in range(CODES) if not np.isfinite(idc[k]) or not np.isfinite(ivd[k])]
    if missing:
        raise SimError(f"no value at codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return idc, ivd


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        source = HERE / "osdac.sp"
        text, how = run_batch(lambda tmax: write_deck(source, folder, "osdac", tmax),
                              folder, "osdac")
        idc, ivd = points(text)
        steps = np.diff(idc)
        lsb = (idc[-1] - idc[0]) / (CODES - 1)
        if lsb <= 0:
            raise SimError(f"end-point step {lsb:g} nA: the DAC does not rise with the code")
        simulated(how, analysis_temps(text), "deck benches/blocks/osdac.sp, 64 fresh "
                  "operating points, none by the transient fallback")
        fig("lsb_na", lsb)
        fig("step_min_na", steps.min())
        fig("step_max_na", steps.max())
        fig("dnl_max_lsb", np.max(np.abs(steps / lsb - 1)))
        fig("monotonic", 1 if steps.min() > 0 else 0)
        for k in CARRIES:
            fig(f"step_{k}_{k + 1}_na", steps[k])
        for k in CARRIES:
            fig(f"dnl_{k}_{k + 1}_lsb", steps[k] / lsb - 1)
        fig("zero_na", idc[32])
        fig("zero_lsb", idc[32] / lsb)
        fig("i_vdd_ua", ivd.max())
        fig("id_code_0_na", idc[0])
        fig("id_code_63_na", idc[63])
    except (SimError, OSError, KeyError) as exc:
        print(f"error: osdac: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
