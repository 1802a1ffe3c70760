import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "encoder"
STAGES = Path("ihp-sg13g2") / "encoder" / "base"
PERIOD_NS = 20.0
TIMEOUT_S = 900


class FlowError(Exception):
    pass


def run(command, folder, log, environment=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                                env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} took longer than {TIMEOUT_S} s")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {folder / log}\n{result.stdout[-2000:]}")
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one '{name} = number' line from the report, found {values}")
    return float(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_flow"))
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow").resolve()
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")

    # stock flow
    # the work folder is emptied first, since make would otherwise keep stages built from older RTL.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], folder, "flow.log")

    # routing
    results = work / "results" / STAGES
    metrics = work / "logs" / STAGES / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {metrics}: {error}")

    # slack and power of the routed design
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    environment = dict(os.environ, FLOW_HOME=str(flow_home), ENCODER_RESULTS=str(results))
    report = run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")], folder,
                 "report.log", environment)
    setup = {corner: figure(report, f"setup_slack_{corner}_ns") for corner in ("slow", "fast")}
    hold = {corner: figure(report, f"hold_slack_{corner}_ns") for corner in ("slow", "fast")}
    therm = {name: figure(report, f"therm_{name}_slack_ns") for name in ("setup", "hold")}
    power = figure(report, "power_typical_w")

    # OpenSTA gives an infinite slack where no path is timed
    for slack in (*setup.values(), *hold.values(), *therm.values()):
        if not -PERIOD_NS < slack < PERIOD_NS:
            raise FlowError(f"a worst slack of {slack} ns means that no path was timed, see {folder / 'report.log'}")
    if not power > 0:
        raise FlowError(f"the report gave a power of {power} W")

    print(f"flow_cpu_s = {sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]):.1f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"therm_setup_slack_ns = {therm['setup']:.4f}")
    print(f"therm_hold_slack_ns = {therm['hold']:.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"power_mw = {power * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"encoder flow failed: {error}", file=sys.stderr)
        sys.exit(1)
