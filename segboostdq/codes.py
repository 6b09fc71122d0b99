# ------------------------------------------------------------------------------
# codes.py  lane code sets and their mapping onto static code nets
# ------------------------------------------------------------------------------

import tomllib

GROUPS = {"main_m": (0, 32), "main_l": (32, 16), "post_m": (48, 10), "post_l": (58, 5)}
SLICES = 63
KEYS = ("count_pu", "count_pd", "post_count", "term_count", "tapen",
        "cm_c", "cm_p", "vref", "phase")


class CodeError(Exception):
    pass


def load(path):
    with open(path, "rb") as handle:
        codes = tomllib.load(handle)
    check(codes)
    return codes


def check(codes):
    missing = [key for key in KEYS if key not in codes]
    if missing:
        raise CodeError(f"code set lacks {', '.join(missing)}")
    for key in ("count_pu", "count_pd", "term_count"):
        if not 0 <= codes[key] <= SLICES:
            raise CodeError(f"{key} = {codes[key]} is outside 0..63")
    if not 0 <= codes["post_count"] <= 15:
        raise CodeError("post_count is outside 0..15")
    if len(codes["cm_c"]) != 4 or any(abs(c) > 63 for c in codes["cm_c"]):
        raise CodeError("cm_c needs four codes within -63..63")
    if len(codes["cm_p"]) != 4 or any(not 0 <= c <= 63 for c in codes["cm_p"]):
        raise CodeError("cm_p needs four codes within 0..63")
    branch_codes(codes["cm_c"])
    if len(codes["vref"]) != 12 or any(not 0 <= c <= 255 for c in codes["vref"]):
        raise CodeError("vref needs twelve codes within 0..255")
    if len(codes["phase"]) != 4 or any(not 0 <= c <= 127 for c in codes["phase"]):
        raise CodeError("phase needs four codes within 0..127")


def slice_split(count, post_count):
    """Slices enabled in each group for a calibrated count.

    The count is kept 2:1 between the m and l planes, and the post share is
    taken out of each plane in the same ratio.
    """
    if count == 0:
        return {group: 0 for group in GROUPS}
    plane_m = round(2 * count / 3)
    plane_l = count - plane_m
    post_m = round(2 * post_count / 3)
    post_l = post_count - post_m
    split = {"main_m": plane_m - post_m, "main_l": plane_l - post_l,
             "post_m": post_m, "post_l": post_l}
    for group, enabled in split.items():
        if not 0 <= enabled <= GROUPS[group][1]:
            raise CodeError(f"count {count} with post count {post_count} puts {enabled} slices in {group}")
    return split


def slice_enables(count, post_count):
    split = slice_split(count, post_count)
    enables = [0] * SLICES
    for group, (first, _) in GROUPS.items():
        for index in range(split[group]):
            enables[first + index] = 1
    return enables


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def signed_bits(code):
    """Magnitude in bits 0..5, bit 6 set for a push (positive code)."""
    return bits(abs(code), 6) + [1 if code > 0 else 0]


def branch_codes(levels):
    """Branch codes B0, B1, B2 of the current stage from four level codes.

    Branch k conducts for every symbol s <= k, so the current at level s is
    the sum of the branches from s up: B2 = C2, B1 = C1 - C2, B0 = C0 - C1.
    Level 3 carries no current.
    """
    if len(levels) != 4:
        raise CodeError("branch codes need four level codes")
    branches = [levels[0] - levels[1], levels[1] - levels[2], levels[2]]
    for index, code in enumerate(branches):
        if abs(code) > 63:
            raise CodeError(f"branch {index} code {code} is outside -63..63")
    return branches


def port_levels(levels):
    """Level codes as the controller's ports drive them.

    The registers hold level codes of -63..63, whose branch differences can
    reach 126; the ports hold each branch code within -63..63, so the codes
    rebuilt from those branches are the ones the current stage sees.
    """
    if len(levels) != 4:
        raise CodeError("branch codes need four level codes")
    held = [max(-63, min(63, code)) for code in (levels[0] - levels[1], levels[1] - levels[2], levels[2])]
    return [held[0] + held[1] + held[2], held[1] + held[2], held[2], 0]


def post_branch_codes(levels):
    """Post branch codes, sink only: a branch code that would push is held at zero."""
    return [min(0, code) for code in branch_codes(levels)]


def tx_nets(codes, high, low):
    """Static nets of tx_lane's code ports, each tied to high or low."""
    pick = {1: high, 0: low}
    nets = {"TAPEN": pick[codes["tapen"]], "CMENM": high,
            "CMENP": pick[codes["tapen"]]}
    for index, bit in enumerate(slice_enables(codes["count_pu"], codes["post_count"])):
        nets[f"ENPU{index}"] = pick[bit]
    for index, bit in enumerate(slice_enables(codes["count_pd"], codes["post_count"])):
        nets[f"ENPD{index}"] = pick[bit]
    for branch, code in enumerate(branch_codes(codes["cm_c"])):
        for bit, value in enumerate(signed_bits(code)):
            nets[f"B{branch}_{bit}"] = pick[value]
    post_levels = [-code for code in codes["cm_p"]]
    for branch, code in enumerate(post_branch_codes(post_levels)):
        for bit, value in enumerate(signed_bits(code)):
            nets[f"PB{branch}_{bit}"] = pick[value]
    return nets


def rx_nets(codes, high, low):
    pick = {1: high, 0: low}
    nets = {}
    for bit, value in enumerate(bits(codes["term_count"], 6)):
        nets[f"TN{bit}"] = pick[value]
    for slicer, code in enumerate(codes["vref"]):
        for bit, value in enumerate(bits(code, 8)):
            nets[f"R{slicer}_{bit}"] = pick[value]
    for phase, code in enumerate(codes["phase"]):
        for bit, value in enumerate(bits(code, 7)):
            nets[f"D{phase}_{bit}"] = pick[value]
    return nets
