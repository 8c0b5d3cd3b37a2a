#!/usr/bin/env python3
"""The search logic alone through the stock OpenROAD flow for sky130_fd_sc_hd."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.dont_write_bytecode = True  # nothing is written in the repository
sys.path.insert(0, str(ROOT))

from secband_vco import flow_reports  # noqa: E402

# corner: Liberty and extraction rules, the slow one with maximum RC, the fast one with minimum
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
           "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min")}

MAKE_MINUTES = 15
STA_MINUTES = 5


class FlowError(Exception):
    pass


def need(path, what):
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    return path


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run_flow(work, flow_home):
    """make finish in ORFS with WORK_HOME in the scratch folder. Returns (results, reports, logs) folders."""
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    argv = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
            f"SEARCH_SDC={FLOW / 'constraint.sdc'}", "finish"]
    log = work / "make.log"
    print(f"flow: ORFS make finish, log in {log}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(argv, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MAKE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow had not finished after {MAKE_MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"make exited with {done.returncode}; see {log}\n{tail}")
    print(f"flow: ORFS took {time.monotonic() - start:.0f} s", flush=True)
    tail = Path("sky130hd") / "search" / "base"
    return orfs / "results" / tail, orfs / "reports" / tail, orfs / "logs" / tail


def run_timing(work, pdk_root, odb):
    """One openroad session at each corner, side by side. Returns {corner: {figure: value}}."""
    sessions = {}
    for corner, (lib, rc) in CORNERS.items():
        environment = os.environ | {
            "STA_ODB": str(odb), "STA_LIB": str(need(pdk_root / LIBERTY / lib, "Liberty")),
            "STA_RULES": str(need(pdk_root / RULES.format(rc), "extraction rules")),
            "STA_SPEF": str(work / f"{corner}.spef"), "STA_SDC": str(FLOW / "constraint.sdc"),
            "STA_CORNER": corner}
        log = work / f"sta_{corner}.log"
        stream = open(log, "w")
        process = subprocess.Popen(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
                                   cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        sessions[corner] = (process, stream, log)
    found = {}
    for corner, (process, stream, log) in sessions.items():
        try:
            code = process.wait(STA_MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "a time-out"
        stream.close()
        text = log.read_text(errors="replace")
        if code != 0:
            raise FlowError(f"the {corner} timing session ended with {code}; see {log}")
        try:
            found[corner] = flow_reports.sta_figures(text, corner)
        except ValueError as error:
            raise FlowError(f"{error}; see {log}") from None
    return found


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1]).resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = environment_path("SIGNOFF_DIR").resolve()
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    # signoff's folders lie under build/, which git ignores; anywhere else in the repository or FLOW_HOME is refused
    inside = (work == ROOT or ROOT in work.parents) and ROOT / "build" not in work.parents
    if inside or work in ROOT.parents or work == flow_home or flow_home in work.parents:
        raise FlowError(f"{work} is in the repository's sources or in FLOW_HOME; give a scratch folder")

    results, reports, logs = run_flow(work, flow_home)
    odb = need(results / "6_final.odb", "final database")
    try:
        drc = flow_reports.drc_violations(need(reports / "5_route_drc.rpt", "DRC report").read_text())
        route_log = need(logs / "5_2_route.log", "routing log").read_text(errors="replace")
        last_count = flow_reports.route_violations(route_log)
        antenna_nets, antenna_pins = flow_reports.antenna_violations(route_log)
    except ValueError as error:
        raise FlowError(str(error)) from None
    need(reports / "drt_antennas.log", "antenna report")
    if last_count != drc:
        raise FlowError(f"the DRC report lists {drc} violations and the router's last iteration {last_count}")

    timing = run_timing(work, pdk_root, odb)
    slow = timing["slow"]

    figures = {
        "violations": drc + antenna_nets,
        "setup_slack_ns": min(found["setup_slack_ns"] for found in timing.values()),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in timing.values()),
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
    }
    for corner, found in timing.items():
        for name in ("setup_slack", "hold_slack"):
            figures[f"{name}_{corner}_ns"] = found[f"{name}_ns"]
        for name in ("max_slew_violations", "max_cap_violations", "check_setup_warnings"):
            figures[f"{name}_{corner}"] = int(found[name])
    figures |= {"cells": int(slow["cells"]), "cell_area_um2": slow["cell_area_um2"],
                "die_area_um2": slow["die_area_um2"]}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
