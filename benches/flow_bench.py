"""The demodulator's flow and timing."""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "lufsd_demod"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {  # flow/config.mk's SLOW_LIB_FILES and FAST_LIB_FILES
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


DERATE = (0.95, 1.05)  # early, late: the specification's 5 %
DERATE_TOL = 5e-4  # the read-back's rounding (four digits of a ratio of path delays)


class FlowError(RuntimeError):
    pass


def fig(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def run(cmd: list[str], cwd: Path, log: Path, env: dict) -> None:
    with log.open("w") as out:
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise FlowError(f"{' '.join(cmd[:3])} ... exited {proc.returncode} (log {log}):\n{tail}")


def metric(path: Path, key: str) -> float:
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    return float(data[key])


def corner_timing(folder: Path, results: Path, corner: str, env: dict) -> tuple[float, float, int]:
    lib = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]
    log = folder / f"timing_{corner}.log"
    cenv = dict(env, LUFSD_LIB=str(lib), LUFSD_RESULTS=str(results), LUFSD_CORNER=corner)
    run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "report.tcl")], folder, log, cenv)
    text = log.read_text()
    setup = re.search(r"^worst slack max (\S+)$", text, re.M)
    hold = re.search(r"^worst slack min (\S+)$", text, re.M)
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not (setup and hold and block) or f"corner = {corner}" not in text:
        raise FlowError(f"{log}: worst slack or check_setup not found")
    # the derate the timing engine applied, read back as path delays with and without it
    # (flow/report.tcl): from the flow's SDC (its repair steps) and at the report
    back = re.findall(r"^derate read back (from the flow's SDC|at the report) early = (\S+) "
                      r"late = (\S+)$", text, re.M)
    if sorted(b[0] for b in back) != ["at the report", "from the flow's SDC"]:
        raise FlowError(f"{log}: the derate was not read back")
    for what, early, late in back:
        if abs(float(early) - DERATE[0]) > DERATE_TOL or abs(float(late) - DERATE[1]) > DERATE_TOL:
            raise FlowError(f"{log}: derate read back {what}: early {early}, late {late}, not "
                            f"{DERATE[0]} and {DERATE[1]}")
        print(f"derate ({corner}) read back {what}: early {early}, late {late}")
    values = float(setup.group(1)), float(hold.group(1))
    if any(abs(v) > 1e6 for v in values):
        raise FlowError(f"{log}: no constrained path ({values})")
    warnings = [line for line in block.group(1).splitlines() if line.strip()]
    for line in warnings:
        print(f"check_setup ({corner}): {line}")
    return values[0], values[1], len(warnings)


def main() -> int:
    if "FLOW_HOME" not in os.environ:
        print("flow_bench: FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "flow")).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    cores = min(2, os.cpu_count() or 1)  # CI runs the other benches beside this one
    env = dict(os.environ)
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}"]
    try:
        t0 = time.monotonic()
        run(make, work, folder / "flow.log", env)
        wall = time.monotonic() - t0
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"
        if not (results / "6_final.odb").is_file() or not (results / "6_final.spef").is_file():
            raise FlowError(f"{results}: no 6_final.odb or 6_final.spef")
        drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        report = logs / "6_report.json"
        core = metric(report, "finish__design__core__area")
        cells = metric(report, "finish__design__instance__count__stdcell")
        fill = metric(report, "finish__design__instance__count__class:fill_cell")
        figures = {}
        warnings = 0
        for corner in CORNER_LIBS:
            setup, hold, warn = corner_timing(folder, results, corner, env)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            warnings += warn
    except FlowError as exc:
        print(f"flow_bench: {exc}", file=sys.stderr)
        return 1
    print(f"flow: ORFS on {PLATFORM}, {DESIGN} at 100 MHz (flow/constraint.sdc), corners slow "
          f"({CORNER_LIBS['slow']}) and fast ({CORNER_LIBS['fast']}), {cores} cores; "
          f"slack after routing with the flow's extracted parasitics and a 5 % derate (early 0.95, "
          f"late 1.05), one corner a session")
    for name, value in figures.items():
        fig(name, value)
    fig("drc_violations", drc)
    fig("check_setup_warnings", warnings)
    fig("core_area_um2", core)
    fig("cell_count", cells)
    fig("fill_cells", fill)
    fig("flow_wall_s", wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
