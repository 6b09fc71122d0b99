#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_size.py  controller modules mapped to ASAP7 and timed
# ------------------------------------------------------------------------------
"""ASAP7 cell count and slow-corner setup slack of controller modules."""

import argparse
import gzip
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
OUT = ROOT / "build" / "logic_size"
SDC = ROOT / "tools" / "logic_size.sdc"

# the flow's synthesis takes the first clock of its SDC as abc's delay target
ABC_PERIOD = 1000

KIT_VARIABLES = ("WC_NLDM_LIB_FILES", "DONT_USE_CELLS", "ABC_DRIVER_CELL", "ABC_LOAD_IN_FF",
                 "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS",
                 "ADDER_MAP_FILE", "LATCH_MAP_FILE", "WC_VOLTAGE", "WC_TEMPERATURE")


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def platform_dir():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SizeError("FLOW_HOME is not set")
    for candidate in (pathlib.Path(home) / "platforms" / "asap7",
                      pathlib.Path(home) / "flow" / "platforms" / "asap7"):
        if (candidate / "config.mk").is_file():
            return candidate
    raise SizeError(f"no asap7 config.mk under {home}")


def kit_settings(platform):
    """The slow-corner settings of the kit's config.mk, as make expands them."""
    recipe = "print:\n" + "".join(f"\t@echo '{name}=$({name})'\n" for name in KIT_VARIABLES)
    result = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(platform / "config.mk"),
                             "-f", "-", f"PLATFORM_DIR={platform}", "print"],
                            input=recipe, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizeError(f"make could not read {platform / 'config.mk'}: {result.stderr.strip()}")
    settings = dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)
    for name in KIT_VARIABLES:
        if not settings.get(name, "").strip():
            raise SizeError(f"{platform / 'config.mk'} sets no {name}")
    libraries = [pathlib.Path(word) for word in settings["WC_NLDM_LIB_FILES"].split()]
    for path in libraries + [pathlib.Path(settings["ADDER_MAP_FILE"]), pathlib.Path(settings["LATCH_MAP_FILE"])]:
        if not path.is_file():
            raise SizeError(f"{path} is missing")
    abc_script = platform.parent.parent / "scripts" / "abc_speed.script"
    if not abc_script.is_file():
        raise SizeError(f"{abc_script} is missing")
    settings["libraries"] = libraries
    settings["abc_script"] = abc_script
    return settings


def unpack(libraries, folder):
    """Plain copies of the gzipped Liberty files, which OpenSTA and abc read alike."""
    folder.mkdir(parents=True, exist_ok=True)
    plain = []
    for path in libraries:
        if path.suffix != ".gz":
            plain.append(path)
            continue
        target = folder / path.stem
        if not target.is_file() or target.stat().st_mtime < path.stat().st_mtime:
            partial = target.with_suffix(".part")
            with gzip.open(path, "rb") as source, open(partial, "wb") as sink:
                shutil.copyfileobj(source, sink)
            partial.rename(target)
        plain.append(target)
    return plain


def cell_kinds(texts):
    """Each Liberty cell's kind: flip-flop, latch or logic."""
    kinds = {}
    for text in texts:
        starts = [(match.start(), match.group(1))
                  for match in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M)]
        ends = [start for start, _ in starts[1:]] + [len(text)]
        for (start, name), end in zip(starts, ends):
            body = text[start:end]
            if re.search(r"^\s*ff\s*\(", body, re.M):
                kinds[name] = "flip-flop"
            elif re.search(r"^\s*latch\s*\(", body, re.M):
                kinds[name] = "latch"
            else:
                kinds[name] = "logic"
    if not kinds:
        raise SizeError("the Liberty files hold no cell")
    return kinds


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Yosys prints an area of four digits or more as 2.38E+03
AREA = r"(\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)"
STAT_TOTAL = re.compile(rf"^\s*(\d+)\s+{AREA}\s+cells$")
STAT_TYPE = re.compile(rf"^\s+(\d+)\s+{AREA}\s+(\S+)$")
STAT_AREA = r"^\s*Chip area for module '\\?{top}': (\d+(?:\.\d+)?)$"


def parse_stat(text, top, kinds):
    """Cells, flip-flops, latches and area of a flat module in Yosys's stat -liberty."""
    lines = text.splitlines()
    header = f"=== {top} ==="
    if header not in (line.strip() for line in lines):
        raise SizeError(f"the stat report has no section {header}")
    start = [line.strip() for line in lines].index(header)

    total = None
    for index in range(start + 1, len(lines)):
        match = STAT_TOTAL.match(lines[index])
        if match:
            total = (int(match.group(1)), float(match.group(2)))
            break
        if lines[index].startswith("==="):
            break
    if total is None:
        raise SizeError(f"the stat report gives no cell total for {top}")

    types = {}
    for line in lines[index + 1:]:
        match = STAT_TYPE.match(line)
        if not match:
            break
        count, area, name = int(match.group(1)), float(match.group(2)), match.group(3)
        if name not in kinds:
            raise SizeError(f"cell type {name} is not in the Liberty files")
        types[name] = (count, area)
    if not types:
        raise SizeError(f"the stat report lists no cell type for {top}")
    if sum(count for count, _ in types.values()) != total[0]:
        raise SizeError(f"the cell types of {top} do not add up to its {total[0]} cells")

    area = re.search(STAT_AREA.format(top=re.escape(top)), text, re.M)
    if not area:
        raise SizeError(f"the stat report gives no chip area for {top}")
    area = float(area.group(1))
    if abs(sum(value for _, value in types.values()) - area) > 0.01 * max(area, 1.0):
        raise SizeError(f"the cell areas of {top} do not add up to its chip area {area}")

    def counted(kind):
        return sum(count for name, (count, _) in types.items() if kinds[name] == kind)

    return {"cells": total[0], "flip_flops": counted("flip-flop"), "latches": counted("latch"),
            "buffers": sum(count for name, (count, _) in types.items() if name.startswith("BUFx")),
            "area": area, "types": {name: count for name, (count, _) in types.items()}}


GROUP = re.compile(r"^max_delay/setup group (\S+)$")
RULE = re.compile(r"^-{20,}$")
NUMBER = r"(-?\d+(?:\.\d+)?)"
ENDPOINT = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")


def parse_timing(text):
    """Worst setup slack and endpoint count of each path group in an endpoint report."""
    lines = [line.rstrip() for line in text.splitlines()]
    groups = {}
    index = 0
    while index < len(lines):
        match = GROUP.match(lines[index].strip())
        if not match:
            index += 1
            continue
        name = match.group(1)
        if name in groups:
            raise SizeError(f"path group {name} is reported twice")

        rule = next((row for row in range(index + 1, min(index + 6, len(lines))) if RULE.match(lines[row])), None)
        if rule is None:
            raise SizeError(f"path group {name} has no endpoint table")

        slacks = []
        index = rule + 1
        while index < len(lines) and lines[index].strip() and not GROUP.match(lines[index].strip()):
            row = ENDPOINT.match(lines[index])
            if not row:
                raise SizeError(f"unparsed line in path group {name}: {lines[index]!r}")
            required, arrival, slack = (float(row.group(k)) for k in (2, 3, 4))
            if abs(required - arrival - slack) > 0.02 or (slack < 0) != (row.group(5) == "VIOLATED"):
                raise SizeError(f"inconsistent slack in path group {name}: {lines[index]!r}")
            slacks.append((slack, row.group(1)))
            index += 1
        if not slacks:
            raise SizeError(f"path group {name} lists no endpoint")
        worst = min(slacks)
        groups[name] = {"endpoints": len(slacks), "worst_slack": worst[0], "worst_endpoint": worst[1],
                        "violated": sum(1 for slack, _ in slacks if slack < 0)}
    if not groups:
        raise SizeError("the timing report has no setup path group")
    return groups


STAGE = re.compile(rf"^\s+(\d+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} [\^v] (\S+) \((\S+)\)$")


def parse_paths(text):
    """Cells after the start point, and the largest fanout, on each group's worst path."""
    paths = {}
    for block in re.split(r"^Path Group: ", text, flags=re.M)[1:]:
        name = block.split(None, 1)[0]
        if name in paths:
            raise SizeError(f"path group {name} has two worst paths")
        if "data arrival time" not in block:
            raise SizeError(f"the worst path of {name} has no arrival time")
        stages = [STAGE.match(line) for line in block.split("data arrival time")[0].splitlines()]
        stages = [stage for stage in stages if stage]
        if not stages:
            raise SizeError(f"the worst path of {name} lists no stage")
        paths[name] = {"cells": len(stages) - 1, "fanout": max(int(stage.group(1)) for stage in stages)}
    return paths


def parse_clocks(text):
    """Clock names and periods printed by the timing script."""
    clocks = {}
    for line in text.splitlines():
        match = re.match(rf"^clock (\S+) {NUMBER}$", line.strip())
        if match:
            clocks[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise SizeError(f"unparsed clock line {line!r}")
    if not clocks:
        raise SizeError("the module has no clock port")
    return clocks


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, folder):
    """Run a tool to completion, returning its CPU seconds and peak resident MB."""
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        errors = [line.strip() for line in open(log, errors="replace") if line.startswith("ERROR")]
        detail = f" ({errors[-1]})" if errors else ""
        raise SizeError(f"{command[0]} exited with {process.returncode}{detail}, see {log}")
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def synthesis_script(top, kit, libraries, folder):
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    avoid = " ".join(f"-dont_use {pattern}" for pattern in kit["DONT_USE_CELLS"].split())
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    (folder / "abc.constr").write_text(f"set_driving_cell {kit['ABC_DRIVER_CELL']}\n"
                                       f"set_load {kit['ABC_LOAD_IN_FF']}\n")
    return "\n".join([
        f"read_liberty -overwrite -setattr liberty_cell -lib {' '.join(map(str, libraries))}",
        f"read_slang --top {top} {sources}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        "opt -purge",
        "extract_fa",
        f"techmap -map {kit['ADDER_MAP_FILE']}",
        "techmap",
        "opt -fast -purge",
        f"techmap -map {kit['LATCH_MAP_FILE']}",
        f"dfflibmap {liberty} {avoid}",
        "opt",
        "setundef -zero",
        f"abc -script {kit['abc_script']} {liberty} {avoid} -constr abc.constr -D {ABC_PERIOD}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {kit['TIEHI_CELL_AND_PORT']} -locell {kit['TIELO_CELL_AND_PORT']}",
        f"insbuf -buf {kit['MIN_BUF_CELL_AND_PORTS']}",
        "check -assert -mapped",
        f"tee -q -o stat.txt stat {liberty}",
        "write_verilog -noattr -noexpr -nohex -nodec netlist.v",
        "",
    ])


def timing_script(top, libraries):
    reads = "\n".join(f"read_liberty {path}" for path in libraries)
    return f"""{reads}
read_verilog netlist.v
link_design {top}
read_sdc {SDC}
report_checks -path_delay max -group_path_count 1000000 -endpoint_path_count 1 -format end > endpoints.txt
report_checks -path_delay max -group_path_count 1 -fields {{fanout cap slew}} > paths.txt
set clocks [open clocks.txt w]
foreach clock [all_clocks] {{
    puts $clocks "clock [get_name $clock] [get_property $clock period]"
}}
close $clocks
"""


def measure(top, kit, libraries, kinds):
    folder = OUT / top
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    (folder / "synth.ys").write_text(synthesis_script(top, kit, libraries, folder))
    synth_cpu, synth_memory = run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"],
                                  folder / "yosys.out", folder)
    if not (folder / "stat.txt").is_file():
        raise SizeError(f"yosys wrote no stat report for {top}")
    size = parse_stat((folder / "stat.txt").read_text(), top, kinds)

    (folder / "timing.tcl").write_text(timing_script(top, libraries))
    sta_cpu, sta_memory = run(["sta", "-no_init", "-no_splash", "-exit", "timing.tcl"], folder / "sta.log", folder)
    for name in ("endpoints.txt", "clocks.txt"):
        if not (folder / name).is_file():
            raise SizeError(f"sta wrote no {name} for {top}, see {folder / 'sta.log'}")
    clocks = parse_clocks((folder / "clocks.txt").read_text())
    groups = parse_timing((folder / "endpoints.txt").read_text())
    for clock in clocks:
        if clock not in groups:
            raise SizeError(f"no setup path ends in {clock} of {top}")
    if not (folder / "paths.txt").is_file():
        raise SizeError(f"sta wrote no paths.txt for {top}")
    paths = parse_paths((folder / "paths.txt").read_text())
    for name, group in groups.items():
        if name not in paths:
            raise SizeError(f"path group {name} of {top} has no worst path")
        group["path_cells"] = paths[name]["cells"]
        group["path_fanout"] = paths[name]["fanout"]

    result = dict(size, top=top, clocks=clocks, groups=groups,
                  yosys_cpu=synth_cpu, yosys_memory=synth_memory, sta_cpu=sta_cpu, sta_memory=sta_memory)
    (folder / "size.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def print_result(result, corner):
    print(f"{result['top']}  ({corner})")
    print(f"  cells       {result['cells']:>9,}  of which buffers {result['buffers']:,}")
    print(f"  flip-flops  {result['flip_flops']:>9,}  latches {result['latches']}")
    print(f"  area        {result['area']:>11,.1f} um^2")
    for name, group in sorted(result["groups"].items()):
        period = result["clocks"].get(name)
        if period:
            label, note = "worst setup slack", f"period {period:g} ps"
        else:
            label, note = "worst slack", "recovery of the internal resets" if name == "asynchronous" else "no clock"
        print(f"  {name:<11} {label} {group['worst_slack']:8.1f} ps at {group['worst_endpoint']}, "
              f"{group['endpoints']:,} endpoints, {group['violated']:,} violated, {note}")
        print(f"  {'':<11} worst path {group['path_cells']} cells, largest fanout {group['path_fanout']:,}")
    print(f"  yosys       {result['yosys_cpu']:8.1f} CPU s, {result['yosys_memory']:,.0f} MB peak")
    print(f"  sta         {result['sta_cpu']:8.1f} CPU s, {result['sta_memory']:,.0f} MB peak")


def print_total(results):
    print(f"sum of {len(results)} modules mapped alone ({', '.join(result['top'] for result in results)})")
    print(f"  cells       {sum(result['cells'] for result in results):>9,}")
    print(f"  flip-flops  {sum(result['flip_flops'] for result in results):>9,}")
    print(f"  area        {sum(result['area'] for result in results):>11,.1f} um^2")
    names = sorted({name for result in results for name in result["groups"]})
    for name in names:
        groups = [result["groups"][name] for result in results if name in result["groups"]]
        print(f"  {name:<11} worst setup slack {min(group['worst_slack'] for group in groups):8.1f} ps, "
              f"{sum(group['endpoints'] for group in groups):,} endpoints")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tops", nargs="+", help="modules to map, each alone")
    args = parser.parse_args()

    try:
        for tool in ("yosys", "sta", "make"):
            if shutil.which(tool) is None:
                raise SizeError(f"{tool} is not on the path")
        platform = platform_dir()
        kit = kit_settings(platform)
        libraries = unpack(kit["libraries"], OUT / "lib")
        kinds = cell_kinds(path.read_text() for path in libraries)
        corner = f"ASAP7 RVT SS, {kit['WC_VOLTAGE']} V, {kit['WC_TEMPERATURE']}, no wire load, ideal clocks"
        results = []
        for top in args.tops:
            results.append(measure(top, kit, libraries, kinds))
            print_result(results[-1], corner)
        if len(results) > 1:
            print_total(results)
    except SizeError as error:
        print(f"logic_size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
