#!/usr/bin/env python3
"""The routed block holds exactly the netlist's instances, each with its master; taps and fill aside.

A flow that removes, buffers, resizes or swaps a cell changes the instance list, so the routed database
is read back with OpenROAD and compared with the structural netlist that went into the flow.
"""

import argparse
import fnmatch
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DUMP = """read_db {odb}
set block [ord::get_db_block]
if {{$block eq "NULL"}} {{
  puts stderr "routed_instances: {odb} holds no block"
  exit 1
}}
foreach inst [$block getInsts] {{
  puts "instance [$inst getName] [[$inst getMaster] getName]"
}}
puts "end [llength [$block getInsts]]"
exit 0
"""


class CheckError(Exception):
    pass


def netlist_instances(path):
    """instance -> master from a flat structural Verilog module."""
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise CheckError(f"{path} holds {len(modules)} modules, not one")
    found = {}
    for statement in modules[0][1].split(";")[1:]:
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise CheckError(f"{path}: cannot read the statement '{statement[:60]}'")
        master, name, _ = match.groups()
        if name in found:
            raise CheckError(f"{path}: instance {name} is declared twice")
        found[name] = master
    if not found:
        raise CheckError(f"{path} has no instances")
    return found


def routed_instances(odb, openroad="openroad"):
    """instance -> master as the routed database holds them."""
    if not odb.is_file():
        raise CheckError(f"no routed database {odb}")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "dump.tcl"
        script.write_text(DUMP.format(odb=odb.resolve()))
        try:
            run = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                                 timeout=600)
        except FileNotFoundError as error:
            raise CheckError(f"cannot run {openroad}: {error}")
    if run.returncode != 0:
        raise CheckError(f"{openroad} failed on {odb}: {(run.stderr or run.stdout)[-500:]}")
    found, count = {}, None
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["instance"] and len(fields) == 3:
            found[fields[1]] = fields[2]
        elif fields[:1] == ["end"] and len(fields) == 2:
            count = int(fields[1])
    if count is None or count != len(found):
        raise CheckError(f"{openroad} listed {len(found)} instances of {odb}, and its count line says {count}")
    return found


def compare(netlist, routed, aside):
    """Problems, one line each; none when the routed block holds the netlist exactly."""
    problems = []
    for name, master in sorted(netlist.items()):
        if name not in routed:
            problems.append(f"missing: {name} ({master}) is in the netlist and not in the routed block")
        elif routed[name] != master:
            problems.append(f"swapped: {name} is {routed[name]} in the routed block and {master} in the netlist")
    for name, master in sorted(routed.items()):
        if name in netlist:
            continue
        if any(fnmatch.fnmatchcase(master, pattern) for pattern in aside):
            continue
        problems.append(f"added: {name} ({master}) is in the routed block and not in the netlist")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--odb", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--aside", action="append", default=[],
                        help="a master pattern of the taps and fill that the flow adds, repeatable")
    parser.add_argument("--openroad", default="openroad")
    arguments = parser.parse_args()
    try:
        netlist = netlist_instances(arguments.netlist)
        routed = routed_instances(arguments.odb, arguments.openroad)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1
    problems = compare(netlist, routed, arguments.aside)
    aside = len(routed) - len([name for name in routed if name in netlist]) - \
        len([p for p in problems if p.startswith("added")])
    for problem in problems:
        print(f"FAIL: {problem}")
    if problems:
        return 1
    print(f"pass: {len(netlist)} instances of {arguments.netlist.name} in {arguments.odb.name} with their masters; "
          f"{aside} taps and fill aside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
