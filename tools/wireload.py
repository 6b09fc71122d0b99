#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wireload.py  doubled wire loads: level copies and margin report
# ------------------------------------------------------------------------------
"""Level copies with doubled wire loads, and the report of the margins they move."""

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import run_report  # noqa: E402

NOMINAL_LOAD = "{0.15f*cscale}"
DOUBLED_LOAD = "{0.30f*cscale}"
CORNERS = run_report.CORNERS

# benches of the driver, current stage and pad, with the corners they run at
BENCHES = {"driver": CORNERS, "cm_step": CORNERS, "cm_ripple": CORNERS, "lane": ("tt", "ss_hot")}

# a row with a lower bound in one of these units counts what a bench measured
COUNT_UNITS = {"bits", "edges", "classes", "symbols", "levels", "steps", "points", "windows"}


class WireloadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def doubled_level(name, text):
    """A level's text with every wire load capacitor at the doubled value.

    A wire load is a capacitor named Cwire_* at NOMINAL_LOAD. Any other line
    that still holds 0.15f is an error, so that no load is left behind."""
    out, changed = [f"* {name} with doubled wire loads, written by tools/wireload.py (generated)"], 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and re.match(r"(?i)cwire", tokens[0]):
            if len(tokens) != 4 or tokens[3] != NOMINAL_LOAD:
                raise WireloadError(f"{name}: wire load not at {NOMINAL_LOAD}: {line.strip()}")
            line = " ".join([*tokens[:3], DOUBLED_LOAD])
            changed += 1
        elif "0.15f" in line and not line.lstrip().startswith("*"):
            raise WireloadError(f"{name}: a load of 0.15f that is no wire load: {line.strip()}")
        out.append(line)
    if changed == 0:
        raise WireloadError(f"{name}: no wire load found")
    return "\n".join(out) + "\n", changed


def write_level(source, target):
    source, target = pathlib.Path(source), pathlib.Path(target)
    text, changed = doubled_level(source.name, source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}: {changed} wire loads at {DOUBLED_LOAD}")


# ------------------------------------------------------------------------------
# Rows and figures
# ------------------------------------------------------------------------------

def read_rows(config, seen=None):
    """Every [[spec]] row of a configuration, those of the files it includes first."""
    path, seen = pathlib.Path(config), set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireloadError(f"{path}: {error}") from error
    included = table.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(ROOT / name, seen)
    for spec in table.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise WireloadError(f"{path}: a row lacks its name, figure or limit: {spec}")
        rows.append(spec)
    if not rows:
        raise WireloadError(f"{config}: no rows")
    return rows


def driver_rows(rows):
    """The rows of BENCHES, bench by bench in its order."""
    order = list(BENCHES)
    found = [row for row in rows if row["figure"].split(".")[0] in BENCHES]
    return sorted(found, key=lambda row: order.index(row["figure"].split(".")[0]))


def is_count(row):
    return "max" not in row and row.get("unit", "") in COUNT_UNITS


def read_runs(folders):
    """Figures by row and corner from the values of one or more sim runs."""
    merged = {}
    for folder in folders:
        try:
            table = run_report.read_values(pathlib.Path(folder) / "spec" / "values.csv")
        except run_report.ReportError as error:
            raise WireloadError(str(error)) from error
        for row, places in table.items():
            for corner, (value, _) in places.items():
                if (row, corner) in merged:
                    raise WireloadError(f"{folder}: {row} at {corner} is in two runs")
                merged[(row, corner)] = value
    return merged


def margin(row, value):
    """Distance to the limit, positive where the row is met."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def compare(rows, nominal, doubled):
    """One entry a row and corner: figures, margins and the change."""
    entries = []
    for row in driver_rows(rows):
        bench = row["figure"].split(".")[0]
        for corner in BENCHES[bench]:
            if corner not in row.get("corners", CORNERS):
                continue
            figures = []
            for name, run in (("nominal", nominal), ("doubled", doubled)):
                if (row["name"], corner) not in run:
                    raise WireloadError(f"the {name} run has no figure for {row['name']} at {corner}")
                figures.append(run[(row["name"], corner)])
            before, after = (margin(row, value) for value in figures)
            bound = row.get("min", row.get("max"))
            entries.append({
                "row": row["name"], "corner": corner, "unit": row.get("unit", ""),
                "limit": limit_text(row), "count": is_count(row), "stretch": bool(row.get("stretch")),
                "nominal": figures[0], "doubled": figures[1],
                "margin_nominal": before, "margin_doubled": after, "change": after - before,
                "change_pct": 100 * (after - before) / abs(bound) if bound else None,
            })
    if not entries:
        raise WireloadError("no row of the driver, current stage or lane benches")
    return entries


def largest_moves(entries, count=3):
    """The rows whose margin moved most as a share of their limit, each at
    the corner where it moved most."""
    worst = {}
    for entry in entries:
        if entry["count"] or entry["change_pct"] is None:
            continue
        held = worst.get(entry["row"])
        if held is None or abs(entry["change_pct"]) > abs(held["change_pct"]):
            worst[entry["row"]] = entry
    return sorted(worst.values(), key=lambda entry: abs(entry["change_pct"]), reverse=True)[:count]


def read_time(path):
    """User, system and wall seconds that /usr/bin/time -f "%U %S %e" wrote."""
    try:
        words = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise WireloadError(f"{path}: {error}") from error
    # time writes a line of its own ahead of the figures when the command fails
    try:
        user, system, wall = (float(word) for word in words[-3:])
    except ValueError as error:
        raise WireloadError(f"{path} holds no user, system and wall seconds") from error
    if len(words) != 3:
        raise WireloadError(f"{path}: the timed runs did not end cleanly: {' '.join(words)}")
    return user + system, wall


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def document(entries, nominal_label, label, cells, cpu_s, wall_s, times):
    moves = largest_moves(entries)
    negative = [entry for entry in entries if not entry["count"] and entry["margin_doubled"] < 0]
    lines = [
        ".. ----------------------------------------------------------------------------",
        ".. wireload.rst  driver margins at doubled wire loads",
        ".. ----------------------------------------------------------------------------",
        "",
        f".. Generated by tools/wireload.py (make wireload) from {label} and {nominal_label}; do not edit.",
        "",
        "Driver margins at doubled wire loads",
        "====================================",
        "",
        "1 Runs",
        "------",
        "",
        "Nothing analog is drawn on ASAP7, so the layout step of the driver, its current stage and "
        f"the pad is a run at doubled wire loads: 0.30 fF times cscale on every local net of {cells}, "
        "and on the nets that cm_boost loads itself, in place of 0.15 fF. Every other cell, the pads' "
        "200 fF, the channel and the bus load dummies of tx_driver are as in CI. The driver, cm_step and "
        "cm_ripple benches ran at the four corners and the lane at tt and ss_hot, each with its own "
        "block runs on the doubled netlists and codes trained on the model built from them. The nominal "
        f"figures are those of the same benches in {nominal_label}. Every figure comes from the schematic. "
        "This report binds nothing.",
        "",
        f"The simulations of {label} took {cpu_s / 60:.1f} CPU minutes (user and system time of both "
        f"signoff sim runs) and {wall_s / 60:.1f} minutes wall, with the lane on two cores and the "
        "block benches on one. The table below gives the wall seconds of each run, from its command "
        "file to its last file written. The machine ran other jobs beside them, so these exceed the CPU time.",
        "",
        *run_report.times_table(times),
        "",
        "2 Largest moves",
        "---------------",
        "",
        "The table below gives the three rows whose margins moved most as a share of their limit, each at "
        "the corner where it moved most. A margin is the distance from the figure to its limit, positive "
        "where the row is met.",
        "",
        *list_table(["Row", "Corner", "Limit", "Margin, nominal", "Margin, doubled", "Change", "Change, share of limit"],
                    [[entry["row"], entry["corner"], f"{entry['limit']} {entry['unit']}".strip(),
                      number(entry["margin_nominal"]), number(entry["margin_doubled"]),
                      signed(entry["change"]), f"{entry['change_pct']:+.1f} %"] for entry in moves]),
    ]
    if negative:
        lines += ["The margins below are negative at doubled loads; the second column says whether "
                  "the row was already missed at nominal loads.", ""]
        lines += list_table(["Row", "Corner", "Missed at nominal", "Margin, doubled"],
                            [[entry["row"], entry["corner"],
                              "yes" if entry["margin_nominal"] < 0 else "no",
                              f"{number(entry['margin_doubled'])} {entry['unit']}".strip()]
                             for entry in negative])
    else:
        lines += ["No margin is negative at doubled loads.", ""]
    lines += ["3 Margins by corner", "-------------------", ""]
    header = ["Row", "Limit", f"Nominal, schematic ({nominal_label})", f"Doubled, schematic ({label})",
              "Margin, nominal", "Margin, doubled", "Change"]
    for index, corner in enumerate(CORNERS, 1):
        found = [entry for entry in entries if entry["corner"] == corner and not entry["count"]]
        if not found:
            continue
        title = f"3.{index} {corner}"
        lines += [title, "~" * len(title), "", f"The table below gives each row's figure at {corner}.", ""]
        lines += list_table(header, [[entry["row"] + " (stretch)" * entry["stretch"],
                                      f"{entry['limit']} {entry['unit']}".strip(),
                                      number(entry["nominal"]), number(entry["doubled"]),
                                      number(entry["margin_nominal"]), number(entry["margin_doubled"]),
                                      signed(entry["change"])] for entry in found])
    lines += ["4 Counts", "--------", "",
              "The table below gives what each bench counted beside its figures, at each corner of both runs.", ""]
    lines += list_table(["Row", "Corner", "Limit", "Nominal", "Doubled"],
                        [[entry["row"], entry["corner"], f"{entry['limit']} {entry['unit']}".strip(),
                          number(entry["nominal"]), number(entry["doubled"])]
                         for entry in entries if entry["count"]])
    return "\n".join(lines).rstrip() + "\n"


def write_report(args):
    rows = read_rows(args.config)
    entries = compare(rows, read_runs([args.nominal]), read_runs(args.doubled))
    cpu_s, wall_s = read_time(args.time)
    found = {}
    for folder in args.doubled:
        found.update(run_report.run_times(pathlib.Path(folder) / "spec"))
    if missing := [bench for bench in BENCHES if bench not in found]:
        raise WireloadError(f"no run time of {', '.join(missing)} under {' '.join(args.doubled)}")
    times = {bench: found[bench] for bench in BENCHES}
    cells = ", ".join(args.cells[:-1]) + " and " * (len(args.cells) > 1) + args.cells[-1]
    text = document(entries, args.nominal_label, args.label, cells, cpu_s, wall_s, times)
    pathlib.Path(args.out).write_text(text)
    print(f"wrote {args.out}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    level = commands.add_parser("level", help="copy a level with doubled wire loads")
    level.add_argument("source")
    level.add_argument("target")
    report = commands.add_parser("report", help="margins at nominal and doubled loads")
    report.add_argument("--config", required=True)
    report.add_argument("--nominal", required=True, help="sign-off folder of the nominal run")
    report.add_argument("--nominal-label", required=True)
    report.add_argument("--doubled", required=True, nargs="+", help="signoff sim folders at doubled loads")
    report.add_argument("--label", required=True)
    report.add_argument("--cells", required=True, nargs="+", help="leaf cells netlisted at doubled loads")
    report.add_argument("--time", required=True, help='output of /usr/bin/time -f "%%U %%S %%e"')
    report.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        if args.command == "level":
            write_level(args.source, args.target)
        else:
            write_report(args)
    except (WireloadError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
