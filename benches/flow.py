#!/usr/bin/env python3
"""The flow of the tune loop: rtl/kp_tune.sv through OpenROAD flow scripts on ihp-sg13g2.

A command bench of signoff/kunpass.toml with no_corners (the flow's own corners are the
library's slow and fast ends, whatever the transistor corner). It copies flow/ and the RTL into
its work folder ($SIGNOFF_DIR, or build/flow when run by hand; --work to choose), runs the flow
there with WORK_HOME inside it (nothing is written into $FLOW_HOME or the sources), to the end
(make finish, then make drc: KLayout's deck on the final GDS; not make lvs, which fails as
installed), reads the results in one openroad session (flow/report.tcl) and prints, as
"name = number":

  setup_slack_ns       worst setup slack over the slow and fast corners (ns)
  hold_slack_ns        worst hold slack over the slow and fast corners (ns)
  setup_slack_ns_slow, setup_slack_ns_fast, hold_slack_ns_slow, hold_slack_ns_fast
  drc_violations       the KLayout deck's violations on 6_final.gds (the flow's count)
  drc_density_violations  those of the rules the deck checks under densityRules (global
                       density and 800 um windows of a chip)
  drc_rule_violations  the others (widths, spaces, enclosures, forbidden layers)
  route_drc_violations the detailed router's last count
  core_area_um2, die_area_um2, cell_area_um2, cells, flops
  flow_minutes         the flow's wall time

It exits non-zero when a tool is missing, a step fails, a report is missing or a line of the
report is not understood. Cores: --jobs (default 2).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_SRC = os.path.join(ROOT, "flow")
RTL = os.path.join(ROOT, "rtl", "kp_tune.sv")
FLOW_FILES = ("config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "fill_first.tcl", "report.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN = "kp_tune"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
WANTED = ("setup_slack_ns_slow", "setup_slack_ns_fast", "hold_slack_ns_slow", "hold_slack_ns_fast",
          "setup_tns_ns", "hold_tns_ns", "core_area_um2", "die_area_um2", "cell_area_um2", "cells", "flops")


class FlowError(Exception):
    pass


def run(cmd, log, cwd, env):
    with open(log, "w") as handle:
        handle.write(" ".join(cmd) + "\n")
        handle.flush()
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log) as handle:
            tail = "".join(handle.readlines()[-15:])
        raise FlowError(f"{' '.join(cmd[:4])} ... failed (exit {done.returncode}); see {log}:\n{tail}")


def density_rules(deck):
    """The rule names that the KLayout deck checks under its densityRules switch."""
    names, inside = set(), False
    for line in open(deck, encoding="utf-8"):
        if line.strip() == "if $densityRules":
            inside = True
        elif inside and line.rstrip("\n") == "end":
            inside = False
        elif inside:
            names.update(re.findall(r'\.output\("([^"]+)"', line))
    if not names:
        raise FlowError(f"{deck}: no rule under 'if $densityRules'")
    return names


def drc_split(lyrdb, total, deck):
    """(density, other) violations in the KLayout report; their sum must be the flow's count."""
    if not os.path.isfile(lyrdb):
        raise FlowError(f"missing: {lyrdb}")
    text = open(lyrdb, encoding="utf-8").read()
    if "<items>" not in text and total:
        raise FlowError(f"{lyrdb}: no items, and the flow counts {total}")
    items = re.findall(r"<item>(.*?)</item>", text[text.find("<items>"):], re.S) if "<items>" in text else []
    density = density_rules(deck)
    counts = {"density": 0, "other": 0}
    for item in items:
        category = re.search(r"<category>'?([^<']+)'?</category>", item)
        values = len(re.findall(r"<value>", item))
        if not category:
            raise FlowError(f"{lyrdb}: an item without a category")
        counts["density" if category[1] in density else "other"] += values
    if counts["density"] + counts["other"] != total:
        raise FlowError(f"{lyrdb}: {counts['density'] + counts['other']} values by category, the flow counts {total}")
    return counts["density"], counts["other"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--jobs", type=int, default=2, help="cores for the flow (default 2)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME is not set to OpenROAD flow scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")

    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    src = os.path.join(work, "src")
    orfs = os.path.join(work, "orfs")
    if os.path.commonpath([work, ROOT]) == ROOT and not work.startswith(os.path.join(ROOT, "build") + os.sep):
        raise FlowError(f"the work folder {work} lies among the sources; use one under build/ or outside")
    shutil.rmtree(src, ignore_errors=True)
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(src)
    os.makedirs(orfs)
    for name in FLOW_FILES:
        shutil.copy(os.path.join(FLOW_SRC, name), src)
    shutil.copy(RTL, src)

    env = dict(os.environ)
    env["NUM_CORES"] = str(args.jobs)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={src}/config.mk", f"FLOW_DIR={src}", f"WORK_HOME={orfs}",
            f"NUM_CORES={args.jobs}"]
    began = time.monotonic()
    run(make + ["finish"], os.path.join(work, "flow_finish.log"), work, env)
    run(make + ["drc"], os.path.join(work, "flow_drc.log"), work, env)
    minutes = (time.monotonic() - began) / 60.0

    results = os.path.join(orfs, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(orfs, "reports", PLATFORM, DESIGN, "base")
    for path in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, path)):
            raise FlowError(f"missing: {os.path.join(results, path)}")

    # The KLayout deck's count (the flow's own grep of the report) and the router's.
    count = os.path.join(reports, "6_drc_count.rpt")
    if not os.path.isfile(count):
        raise FlowError(f"missing: {count}")
    text = open(count).read().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{count}: not a count: {text!r}")
    drc = int(text)
    drc_density, drc_rules = drc_split(os.path.join(reports, "6_drc.lyrdb"), drc, env.get("KLAYOUT_DRC_FILE") or
                                       os.path.join(flow_home, "platforms", PLATFORM, "drc", "sg13g2_minimal.lydrc"))
    route_log = os.path.join(orfs, "logs", PLATFORM, DESIGN, "base", "5_2_route.log")
    if not os.path.isfile(route_log):
        raise FlowError(f"missing: {route_log}")
    counts = re.findall(r"Number of violations = (\d+)", open(route_log).read())
    if not counts:
        raise FlowError(f"{route_log}: no 'Number of violations' line")
    route_drc = int(counts[-1])

    platform = os.path.join(flow_home, "platforms", PLATFORM, "lib")
    env_report = dict(env, RESULTS=results,
                      SLOW_LIB=os.path.join(platform, "sg13g2_stdcell_slow_1p08V_125C.lib"),
                      FAST_LIB=os.path.join(platform, "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    log = os.path.join(work, "report.log")
    run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(src, "report.tcl")], log, work, env_report)
    figures = {}
    for line in open(log).read().splitlines()[1:]:
        if m := FIGURE.match(line.strip()):
            figures[m[1]] = float(m[2])
        elif line.strip() and not line.startswith(("[INFO", "[WARNING ODB-0", "OpenROAD ", "Features included", "This program",
                                                  "license", "Copyright")):
            raise FlowError(f"{log}: a line not understood: {line!r}")
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise FlowError(f"{log}: no figure {', '.join(missing)}")

    print(f"setup_slack_ns = {min(figures['setup_slack_ns_slow'], figures['setup_slack_ns_fast']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns_slow'], figures['hold_slack_ns_fast']):.4f}")
    for name in WANTED:
        value = figures[name]
        print(f"{name} = {int(value) if name in ('cells', 'flops') else value}")
    print(f"drc_violations = {drc}")
    print(f"drc_density_violations = {drc_density}")
    print(f"drc_rule_violations = {drc_rules}")
    print(f"route_drc_violations = {route_drc}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
