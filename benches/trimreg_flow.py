"""Trim register through the stock OpenROAD flow, then its timing at the slow and fast corners."""
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from trimreg import BenchError, tool

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow/trimreg"
DESIGN = "zq_trim_reg"
PLATFORM = "ihp-sg13g2"
CORES = "2"
# chip-level rules (global density and coverage over 800 um windows), judged on the chip with its fill
DENSITY_RULE = re.compile(r"density|coverage", re.I)
STA_FIGURES = ["check_setup_lines", "max_slew_violations", "max_cap_violations", "max_fanout_violations",
               "antenna_violations", "setup_slack_ns_slow", "hold_slack_ns_slow", "setup_slack_ns_fast",
               "hold_slack_ns_fast", "setup_slack_ns", "hold_slack_ns"]




def run(command, log, env=None):
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=env, check=False)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise BenchError(f"{' '.join(command[:4])} ... failed (exit {result.returncode}), see {log}:\n{tail}")
    return log.read_text(errors="replace")


def flow_make(flow_home, work, *goals, log):
    return run([tool("make"), "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={CORES}", *goals], log)


def flow_variable(text, name):
    match = re.search(rf"^{name}: (.+)$", text, re.M)
    if match is None or not match.group(1).split():
        raise BenchError(f"the flow printed no {name}")
    return match.group(1).strip()


def klayout_markers(lyrdb):
    if not lyrdb.is_file():
        raise BenchError(f"no KLayout DRC report {lyrdb}")
    root = ET.parse(lyrdb).getroot()
    about = {c.findtext("name"): c.findtext("description") or "" for c in root.iter("category")}
    items = root.find("items")
    if items is None:
        raise BenchError(f"{lyrdb} has no items section")
    rules, density = 0, 0
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in about:
            raise BenchError(f"{lyrdb}: a marker of unknown rule '{rule}'")
        if DENSITY_RULE.search(about[rule]):
            density += 1
        else:
            rules += 1
    return rules, density


def sta_figures(text):
    if "== end" not in text:
        raise BenchError("the timing script did not reach its end")
    figures = {}
    for name in STA_FIGURES:
        found = re.findall(rf"^{name} (-?[0-9.]+(?:e-?[0-9]+)?)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the timing script printed {len(found)} values of {name}, expected one")
        figures[name] = float(found[0])
    return figures


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no stock flow at {flow_home}")
    for name in ("yosys", "openroad", "klayout"):
        tool(name)
    out = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/trimreg_flow"
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # the flow's own make lvs fails as installed, so the routed block is not compared with its netlist
    flow_make(flow_home, work, "finish", log=out / "flow.log")
    flow_make(flow_home, work, "drc", log=out / "drc.log")
    printed = flow_make(flow_home, work, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", log=out / "libs.log")

    env = dict(os.environ, TRIMREG_RESULTS=str(results), TRIMREG_SDC=str(FLOW_DIR / "constraint.sdc"),
               SLOW_LIB_FILES=flow_variable(printed, "SLOW_LIB_FILES"),
               FAST_LIB_FILES=flow_variable(printed, "FAST_LIB_FILES"))
    sta = sta_figures(run([tool("openroad"), "-no_init", "-no_splash", "-threads", CORES, "-exit",
                           str(FLOW_DIR / "sta.tcl")], out / "sta.log", env=env))

    route_metrics = json.loads((logs / "5_2_route.json").read_text())
    final_metrics = json.loads((logs / "6_report.json").read_text())
    try:
        route_drc = int(route_metrics["detailedroute__route__drc_errors"])
        cells = int(final_metrics["finish__design__instance__count__stdcell"])
    except KeyError as missing:
        raise BenchError(f"the flow's metrics lack {missing.args[0]}") from None
    klayout_drc, density = klayout_markers(reports / "6_drc.lyrdb")
    drv = int(sta["max_slew_violations"] + sta["max_cap_violations"] + sta["max_fanout_violations"])
    antenna = int(sta["antenna_violations"])
    untimed = int(sta["check_setup_lines"])

    print(f"route_drc_errors = {route_drc}")
    print(f"klayout_drc_errors = {klayout_drc}")
    print(f"klayout_density_markers = {density}")
    print(f"antenna_violations = {antenna}")
    print(f"drv_violations = {drv}")
    print(f"check_setup_lines = {untimed}")
    print(f"violations = {route_drc + klayout_drc + antenna + drv + untimed}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_ns_{corner} = {sta[f'setup_slack_ns_{corner}']:.4f}")
        print(f"hold_slack_ns_{corner} = {sta[f'hold_slack_ns_{corner}']:.4f}")
    print(f"setup_slack_ns = {sta['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {sta['hold_slack_ns']:.4f}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, ET.ParseError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
