#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wireload.py  doubled wire loads: level copies and margin report
# ------------------------------------------------------------------------------
"""Level copies with doubled wire loads, and the report of the margins they move."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL_LOAD = "{0.15f*cscale}"
DOUBLED_LOAD = "{0.30f*cscale}"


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
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    level = commands.add_parser("level", help="copy a level with doubled wire loads")
    level.add_argument("source")
    level.add_argument("target")
    args = parser.parse_args()
    try:
        if args.command == "level":
            write_level(args.source, args.target)
    except (WireloadError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
