#!/usr/bin/env python3
"""Compacts the kit-function cases, has the sign-off command judge their DRC and LVS, and tabulates the widths."""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

SITE_UM = 0.46


class BenchError(Exception):
    pass


def kit_widths(lef_path):
    """Width in sites of every macro of the kit's LEF."""
    if not lef_path.is_file():
        raise BenchError(f"no kit LEF {lef_path}")
    widths = {}
    for name, width in re.findall(r"^MACRO (\S+)\n(?:(?!^END ).*\n)*?\s*SIZE ([0-9.]+) BY", lef_path.read_text(), re.M):
        sites = float(width) / SITE_UM
        if abs(sites - round(sites)) > 1e-6:
            raise BenchError(f"{name} in {lef_path} is {width} um wide, not a whole number of sites")
        widths[name] = round(sites)
    if not widths:
        raise BenchError(f"{lef_path} has no macro with a SIZE")
    return widths


def compact(anstick, rules, stick, build):
    """Sites of the compacted case, or the first line of the compactor's refusal."""
    name = stick.stem
    for folder in ("mag", "gds", "lef", "compact"):
        (build / folder).mkdir(parents=True, exist_ok=True)
        for old in (build / folder).glob(f"{name}.*"):
            old.unlink()
    run = subprocess.run([anstick, "compact", str(stick), "--rules", str(rules), "--mag", str(build / "mag" / f"{name}.mag"),
                          "--json", str(build / "compact" / f"{name}.json")], capture_output=True, text=True)
    if run.returncode != 0:
        lines = [line.strip() for line in (run.stderr or run.stdout).splitlines() if line.strip()]
        return None, f"exit {run.returncode}: " + " / ".join(lines[:8])
    result = json.loads((build / "compact" / f"{name}.json").read_text())
    return result["sites"], ""


def stream(name, build, magicrc, script):
    env = dict(os.environ, CELL=name, MAG_DIR=str(build / "mag"), GDS_DIR=str(build / "gds"), LEF_DIR=str(build / "lef"))
    log = build / "gds" / f"{name}.log"
    with open(log, "w") as output:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                             stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT, env=env)
    if run.returncode != 0:
        raise BenchError(f"{name}: stream.tcl failed, see {log}")


def read_report(report_path, checks):
    if not report_path.is_file():
        raise BenchError(f"no sign-off report {report_path}")
    report = json.loads(report_path.read_text())
    found = report.get("checks")
    if not isinstance(found, dict):
        raise BenchError(f"{report_path} has no checks")
    for check in checks:
        if check not in found or not isinstance(found[check].get("items"), list):
            raise BenchError(f"{report_path} has no items of check {check}")
    return found


def verdicts(found, report_path, cells, checks):
    """cell -> check -> 'pass' or the first failing message, for the checks that judge each cell alone."""
    table = {}
    for check in checks:
        items = found[check]["items"]
        for cell in cells:
            mine = [item for item in items if str(item.get("name", "")).split("/")[0] == cell]
            if not mine:
                raise BenchError(f"{report_path}: check {check} judged no item of {cell}")
            bad = [item for item in mine if item.get("status") != "pass"]
            table.setdefault(cell, {})[check] = "pass" if not bad else f"{bad[0].get('status')}: {bad[0].get('text', '')}"
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--anstick", required=True)
    parser.add_argument("--rules", type=Path, required=True)
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build/kit"))
    parser.add_argument("--kit-lef", type=Path, required=True)
    parser.add_argument("--checks", default="drc,lvs", help="checks that judge each cell, one column each")
    parser.add_argument("--also", default="", help="checks of the same run that judge the cells together")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--layouts-only", action="store_true", help="compact and stream the cases, and judge nothing")
    parser.add_argument("cases", type=Path, nargs="+")
    arguments = parser.parse_args()
    magicrc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = Path(__file__).resolve().parents[1] / "flow" / "magic" / "stream.tcl"
    checks = arguments.checks.split(",")
    also = [check for check in arguments.also.split(",") if check]
    try:
        kit = kit_widths(arguments.kit_lef)
        rows = []
        for stick in arguments.cases:
            sites, refusal = compact(arguments.anstick, arguments.rules, stick, arguments.build)
            if sites is not None:
                stream(stick.stem, arguments.build, magicrc, script)
            function = stick.stem.removeprefix("kit_")
            rows.append({"case": stick.stem, "kit": kit.get(f"sky130_fd_sc_hd__{function}"), "sites": sites,
                         "refusal": refusal})
        if arguments.layouts_only:
            return 0
        if arguments.out is None:
            raise BenchError("--out is needed unless --layouts-only")
        run = subprocess.run(["signoff", "run", str(arguments.config), "--only", ",".join(checks + also)],
                             capture_output=True, text=True)
        last = (run.stdout.strip().splitlines() or ["(no output)"])[-1]
        report_path = Path("build/signoff") / arguments.config.stem / "report.json"
        found = read_report(report_path, checks + also)
        judged = verdicts(found, report_path, [row["case"] for row in rows], checks)
    except BenchError as error:
        print(f"kit_bench: {error}", file=sys.stderr)
        return 1

    lines = ["| Case | Kit (sites) | anstick (sites) | " + " | ".join(checks) + " |",
             "|---|---|---|" + "---|" * len(checks)]
    for row in rows:
        width = row["sites"] if row["sites"] is not None else "infeasible"
        verdict = [judged[row["case"]][check] for check in checks]
        lines.append(f"| {row['case']} | {row['kit'] if row['kit'] is not None else '-'} | {width} | " +
                     " | ".join(v if len(v) < 120 else v[:117] + "..." for v in verdict) + " |")
    for check in also:
        bad = [item for item in found[check]["items"] if item.get("status") != "pass"]
        lines.append("")
        lines.append(f"{check}: " + ("every item passed" if not bad else f"{len(bad)} items did not pass"))
        lines += [f"- {item.get('status')} {item.get('name')}: {str(item.get('text', ''))[:160]}" for item in bad]
    lines.append("")
    lines.append(f"signoff's verdict: {last}")
    refusals = [row for row in rows if row["refusal"]]
    if refusals:
        lines.append("")
        lines += [f"- {row['case']}: {row['refusal']}" for row in refusals]
    text = "\n".join(lines) + "\n"
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    # failures that signoff/pending lists leave the verdict OPEN or PARTIAL with status 0
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
