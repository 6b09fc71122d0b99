#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_sets.py  model sets of the four corners from block runs
# ------------------------------------------------------------------------------
"""Write the logic bench's model sets from block runs at every corner."""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import spice  # noqa: E402
from segboostdq.model import characterize, modelset  # noqa: E402

CELLS = ["clkbuf", "qmux", "predrv", "sst_slice", "cm_sel", "cm_bit", "cm_bias", "rx_term",
         "vref_dac", "strongarm", "strobe_rx", "strobe_qgen", "phase_dly"]
WORK = ROOT / "build" / "model_sets"


def corners():
    with open(ROOT / "signoff" / "segboostdq.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {c["name"]: c for c in limits["corner"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(modelset.CORNERS))
    parser.add_argument("--out", default=str(modelset.SETS))
    args = parser.parse_args()
    table = corners()
    for name in args.corners:
        if name not in table:
            print(f"error: no corner {name} in the limits file", file=sys.stderr)
            return 2
        c = table[name]
        folder = WORK / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.corner_header(c["process"], c["vdd"], c["temp"], c["params"]["rscale"],
                                              c["params"]["cscale"]))
        cells = folder / "cells.spice"
        cells.write_text("\n".join(f'.include "{ROOT / "build" / "cells" / (cell + ".sp")}"'
                                   for cell in CELLS) + "\n")
        corner = characterize.Corner(header, cells, folder, c["vdd"], c["temp"], name=name,
                                     process=c["process"], rscale=c["params"]["rscale"],
                                     cscale=c["params"]["cscale"])
        model_set = characterize.characterize(corner, "tools/model_sets.py")
        path = pathlib.Path(args.out) / f"{name}.json"
        modelset.dump(model_set, path)
        print(f"wrote {path} ({sum(corner.cpu_s.values()):.0f} CPU s of ngspice)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
