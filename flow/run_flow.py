#!/usr/bin/env python3
"""Controller through the OpenROAD flow"""

import os
import pathlib
import shutil
import subprocess
import sys

import flow_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sar_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sar_ctrl" / "base"
TOOLS = ["make", "openroad", "yosys", "klayout"]
# Every core this process may run on, which taskset can make fewer than the machine's: the
# sign-off run starts the flow once the convert runs have ended, and detailed routing then takes
# most of its time.
CORES = str(len(os.sched_getaffinity(0)))


class FlowError(Exception):
    """The flow or a timing run failed"""


def checked_flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk or not (pathlib.Path(pdk) / "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    if missing := [tool for tool in TOOLS if not shutil.which(tool)]:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    return home


def orfs(home, *targets, log=None):
    # Keep the calling make's flags and variables out of the flow's make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", *targets]
    if log is None:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
        output = done.stdout
    else:
        with open(log, "w") as stream:
            done = subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT)
        output = ""
    if done.returncode:
        raise FlowError(f"make {' '.join(targets)} failed, see {log or 'its output'}")
    return output


def liberty(home, corner):
    name = f"{corner.upper()}_LIB_FILES"
    for line in orfs(home, "-s", f"print-{name}").splitlines():
        if line.startswith(f"{name}:"):
            files = line.split(":", 1)[1].split()
            if len(files) == 1 and pathlib.Path(files[0]).is_file():
                return files[0]
    raise FlowError(f"{name} does not name one Liberty file")


def corner_timing(home, corner):
    report = WORK / f"timing_{corner}.rpt"
    environment = dict(os.environ, DAECAL_ODB=str(RESULTS / "6_final.odb"),
                       DAECAL_SPEF=str(RESULTS / "6_final.spef"),
                       DAECAL_SDC=str(FLOW / "sar_ctrl.sdc"), DAECAL_LIBERTY=liberty(home, corner))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", CORES,
               str(FLOW / "corner_timing.tcl")]
    with open(report, "w") as stream:
        done = subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"timing at {corner} failed, see {report}")
    return flow_report.read(report)


def main():
    try:
        home = checked_flow_home()

        # Run the flow afresh
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        print(f"flow: sar_ctrl through ORFS on sky130hd, log in {WORK / 'flow.log'}", flush=True)
        orfs(home, "finish", log=WORK / "flow.log")
        for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
            if not (RESULTS / name).is_file():
                raise FlowError(f"the flow left no {name}")

        # Time the routed block one corner at a time
        reports = {}
        for corner in flow_report.CORNERS:
            print(f"flow: timing at the {corner} corner", flush=True)
            reports[corner] = corner_timing(home, corner)
        figures = flow_report.figures(flow_report.read(LOGS / "5_2_route.log"), reports)
    except (FlowError, flow_report.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
