#!/usr/bin/env python3
"""sar_search through the stock OpenROAD flow, then timed at the slow and fast corners with a 5 % derate."""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from prasubharmonic.flow_reports import (  # noqa: E402
    ReportError, drc_count, last_count, lyrdb_count, metric, section, single_count, worst_slacks)

FLOW = os.path.join(ROOT, "flow")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE = os.path.join("sky130hd", "sar_search", "base")


def read(path):
    if not os.path.isfile(path):
        raise ReportError("%s was not written" % path)
    with open(path) as file:
        return file.read()


def run(command, log, env=None):
    with open(log, "w") as file:
        result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = read(log).splitlines()[-20:]
        raise ReportError("%s failed (exit %d), see %s:\n%s" % (command[0], result.returncode, log, "\n".join(tail)))


def route_violations(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    route_metrics = read(os.path.join(logs, "5_2_route.json"))

    # detailed routing DRC
    drc = drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
    if drc != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise ReportError("the DRC report lists %d violations and the route metrics disagree" % drc)
    if drc != last_count(route_log, r"Number of violations = (\d+)\."):
        raise ReportError("the DRC report lists %d violations and the route log disagrees" % drc)

    # antennas after detailed routing
    read(os.path.join(reports, "drt_antennas.log"))
    antenna_nets = last_count(route_log, r"Found (\d+) net violations\.")
    antenna_pins = last_count(route_log, r"Found (\d+) pin violations\.")
    if antenna_nets != metric(route_metrics, "detailedroute__antenna__violating__nets"):
        raise ReportError("the route log and metrics disagree on antenna nets")
    if antenna_pins != metric(route_metrics, "detailedroute__antenna__violating__pins"):
        raise ReportError("the route log and metrics disagree on antenna pins")

    # global routing overflow
    overflow = metric(read(os.path.join(logs, "5_1_grt.json")), "globalroute__design__violations")

    # KLayout DRC of the final GDS, from the flow's own drc target
    layout_drc = lyrdb_count(read(os.path.join(reports, "6_drc.lyrdb")))
    if layout_drc != single_count(read(os.path.join(reports, "6_drc_count.rpt"))):
        raise ReportError("the KLayout DRC database and its count disagree")

    return {"drc": drc, "antenna_pins": antenna_pins, "overflow": overflow, "layout_drc": layout_drc}


def timing(work, corner):
    results = os.path.join(work, "results", STAGE)
    report = os.path.join(work, "timing_%s.rpt" % corner)
    env = dict(os.environ)
    env.update(
        TIMING_LIB=os.path.join(LIBRARY, CORNERS[corner]),
        TIMING_ODB=os.path.join(results, "6_final.odb"),
        TIMING_SPEF=os.path.join(results, "6_final.spef"),
        TIMING_REPORT=report,
        PRASUBHARMONIC_SDC=os.path.join(FLOW, "constraint.sdc"),
    )
    for name in ("TIMING_LIB", "TIMING_ODB", "TIMING_SPEF"):
        if not os.path.isfile(env[name]):
            raise ReportError("%s was not written" % env[name])
    run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "timing.tcl")],
        os.path.join(work, "timing_%s.log" % corner), env)

    text = read(report)
    unconstrained = section(text, "check_setup").strip()
    if unconstrained:
        raise ReportError("check_setup at %s is not clean:\n%s" % (corner, unconstrained))
    electrical = section(text, "electrical")
    drv = sum(last_count(electrical, r"max %s violation count (\d+)" % kind) for kind in ("slew", "capacitance", "fanout"))
    setup, hold = worst_slacks(text)
    return setup, hold, drv


def main():
    if "FLOW_HOME" not in os.environ:
        raise ReportError("FLOW_HOME is not set")
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(os.path.abspath(base), "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # The flow's lvs target fails as installed, so only drc follows the run.
    make = ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=" + os.path.join(FLOW, "config.mk"),
            "WORK_HOME=" + work, "NUM_CORES=" + os.environ.get("FLOW_CORES", "2")]
    run(make, os.path.join(work, "flow.log"))
    run(make + ["drc"], os.path.join(work, "drc.log"))

    routing = route_violations(work)
    figures = {}
    drv = 0
    for corner in CORNERS:
        setup, hold, corner_drv = timing(work, corner)
        figures["setup_slack_%s_ns" % corner] = setup
        figures["hold_slack_%s_ns" % corner] = hold
        drv += corner_drv

    print("drc_violations = %d" % routing["drc"])
    print("antenna_violations = %d" % routing["antenna_pins"])
    print("global_route_overflow = %d" % routing["overflow"])
    print("layout_drc_violations = %d" % routing["layout_drc"])
    print("electrical_violations = %d" % drv)
    print("violations = %d" % (routing["drc"] + routing["antenna_pins"] + routing["overflow"] + routing["layout_drc"] + drv))
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
