"""Runs tune_ctrl through the stock ORFS flow and prints its route and timing figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tune_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path).read_text()


def route_violations(log_text, drc_report_text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    return max(int(counts[-1]), listed)


def clock_period_ns(sdc_text, port="clk"):
    periods = []
    for line in sdc_text.splitlines():
        if not line.startswith("create_clock"):
            continue
        found = re.search(r"-period\s+(\S+)", line)
        if not found:
            raise FlowError(f"unparsed clock: {line}")
        if re.search(r"get_ports\s+\{?" + re.escape(port) + r"\}?\]", line):
            periods.append(float(found.group(1)))
    if len(periods) != 1:
        raise FlowError(f"expected one clock on port {port}, found {len(periods)}")
    return periods[0]


def derate_pct(sdc_text):
    # A derate that leaves out cell or net delays, or clock or data paths, leaves that part at 0 %
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        numbers = [word for word in words[1:] if not word.startswith("-")]
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        if len(numbers) != 1 or len(sides) != 1:
            raise FlowError(f"unparsed derate: {line}")
        factor = float(numbers[0])
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in words] or ["clock", "data"]
        for kind in kinds:
            for path in paths:
                factors[(sides[0], kind, path)] = factor
    percents = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            for path in ("clock", "data"):
                if (side, kind, path) not in factors:
                    raise FlowError(f"no {side} derate on {kind} delays of {path} paths")
                factor = factors[(side, kind, path)]
                percents.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return round(min(percents), 4)


def worst_slacks(sta_text):
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(r"^worst slack " + side + r" (\S+)\s*$", sta_text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {side} slack, found {len(found)}")
        try:
            slacks[side] = float(found[0])
        except ValueError:
            raise FlowError(f"unparsed worst {side} slack: {found[0]}") from None
        if abs(slacks[side]) > 1e6:
            raise FlowError(f"worst {side} slack {found[0]} has no path behind it")
    return slacks["max"], slacks["min"]


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME does not name the ORFS flow folder")
    return os.environ["FLOW_HOME"]


def make_command():
    return ["make", "-C", flow_home(), f"DESIGN_CONFIG={CONFIG}", f"FLOW_VARIANT={VARIANT}", f"WORK_HOME={WORK}"]


def corner_libraries(corner):
    name = f"{corner.upper()}_LIB_FILES"
    done = subprocess.run(make_command() + ["-s", f"print-{name}"], capture_output=True, text=True)
    found = re.findall(r"^" + name + r": (.+)$", done.stdout, re.M)
    if done.returncode or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow does not say its {name}")
    return found[0].split()


def run_flow():
    command = make_command()
    for area in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / area / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with code {done.returncode}, see {WORK / 'make.log'}")


def corner_sta(results, corner):
    # Each corner gets its own session with only the Liberty files the flow used for it
    environment = dict(os.environ, STA_LIBERTY=" ".join(corner_libraries(corner)),
                       STA_ODB=str(results / "6_final.odb"), STA_SDC=str(results / "6_final.sdc"),
                       STA_SPEF=str(results / "6_final.spef"))
    for path in environment["STA_LIBERTY"].split() + [environment[name] for name in ("STA_ODB", "STA_SDC", "STA_SPEF")]:
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    log_path = WORK / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_STA)],
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"timing at the {corner} corner stopped with code {done.returncode}, see {log_path}")
    return worst_slacks(log_path.read_text())


def main():
    results = WORK / "results" / PLATFORM / DESIGN / VARIANT
    logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
    reports = WORK / "reports" / PLATFORM / DESIGN / VARIANT

    try:
        run_flow()
        sdc = read_text(results / "6_final.sdc")
        figures = {
            "route_violations": route_violations(read_text(logs / "5_2_route.log"),
                                                 read_text(reports / "5_route_drc.rpt")),
            "period_ns": clock_period_ns(sdc),
            "derate_pct": derate_pct(sdc),
        }
        for corner in CORNERS:
            setup, hold = corner_sta(results, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("route_violations", "period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {round(figures[name], 4):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
