#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  self-checking bench of the byte controller
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from segboostdq import harness, training                      # noqa: E402
from segboostdq.model import modelset                          # noqa: E402

TRAFFIC_WORDS = 128
CORNER_TRAFFIC_WORDS = 256
# Two runs may settle one count apart inside the half-count dead band, and a
# reading adds half a step more
LEVEL_MATCH_LSB = 1.5
# Simulations side by side; SEGBOOSTDQ_LOGIC_WORKERS=1 runs one at a time
WORKERS = int(os.environ.get("SEGBOOSTDQ_LOGIC_WORKERS", "2"))
EXIT_ROUNDS = 0x044
EXIT_UNSETTLED = 1 << 30


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------

def corner_spec(corner, actions, **extra):
    model_set = modelset.load_corner(corner)
    return {"model_set": model_set, "temp_c": model_set["corner"]["temp_c"], "seed": 1,
            "lanes": [0], "actions": actions, **extra}


def trained(words=TRAFFIC_WORDS):
    return [{"kind": "train"}, {"kind": "traffic", "words": words}]


def slicer_pattern(sign):
    sigma = modelset.load_corner("tt")["slicer"]["sigma_mv"]
    return [sign * (3 * sigma if index % 2 == 0 else -3 * sigma) for index in range(12)]


A = harness


def bad_writes():
    """Writes that must be refused, each with the register it must leave alone."""
    lane0 = lambda offset: A.lane_address(0, offset)                # noqa: E731
    return [
        [lane0(A.L_COUNT_PU), 64, None],
        [lane0(A.L_COUNT_PD), 0xFFFFFFFF, None],
        [lane0(A.L_LEVEL), (-64) & 0xFFFFFFFF, None],
        [lane0(A.L_LEVEL + 4), 64, None],
        [lane0(A.L_POST), 64, None],
        [lane0(A.L_VREF + 4 * 11), 256, None],
        [lane0(A.L_PHASE + 4 * 3), 128, None],
        [lane0(A.L_OFFSET), 127, None],
        [lane0(A.L_ERRORS), 5, None],
        [A.POST_COUNT, 16, None],
        [A.SWING, 251, None],
        [A.CAL_SETTLE, 1, None],
        [A.SYMBOL_COUNT, 9, None],
        [A.TIMEOUT, 0, None],
        [EXIT_ROUNDS, 0, None],
        [EXIT_ROUNDS, 64, None],
        [A.STATUS, 1, None],
        [A.CTRL, 4, None],
        [0x3FC, 1, None],
        [lane0(A.L_COUNT_PU) + 2, 10, lane0(A.L_COUNT_PU)],
    ]


def branch_writes():
    """C0 = -40 is in range alone, but C0 - C1 = -103 would not fit a branch code."""
    lane0 = lambda offset: A.lane_address(0, offset)                # noqa: E731
    return [[lane0(A.L_LEVEL + 4), 63, None], [lane0(A.L_LEVEL), (-41) & 0xFFFFFFFF, None]]


def scenarios():
    cases = {}
    for corner in modelset.CORNERS:
        cases[f"training_{corner}"] = corner_spec(corner, trained(CORNER_TRAFFIC_WORDS))
    cases["cal_offset_plus_20mv"] = corner_spec("tt", trained(), cal_offset_mv=20.0)
    cases["cal_offset_minus_20mv"] = corner_spec("tt", trained(), cal_offset_mv=-20.0)
    cases["slicer_offsets_3sigma_a"] = corner_spec("tt", trained(), slicer_offset_mv=slicer_pattern(1))
    cases["slicer_offsets_3sigma_b"] = corner_spec("tt", trained(), slicer_offset_mv=slicer_pattern(-1))
    cases["phase_one_ui"] = corner_spec("tt", trained(), strobe_shift_ps=[2, 62.5])
    cases["refresh_idle_outward"] = corner_spec("tt", trained() + [
        {"kind": "idle", "windows": 3, "idle_words": 100, "bumps": [[A.L_LEVEL, 4]]},
        {"kind": "refresh", "windows": 8, "gap_words": 8},
        {"kind": "traffic", "words": TRAFFIC_WORDS},
        {"kind": "set", "values": {"jitter_ps": 4.0}},
        {"kind": "refresh", "windows": 3, "gap_words": 30},
    ])
    cases["idle_exit_65c"] = corner_spec("tt", trained() + [
        {"kind": "set", "values": {"temperature_c": 65.0}},
        {"kind": "idle", "windows": 3, "idle_words": 100},
        {"kind": "traffic", "words": CORNER_TRAFFIC_WORDS},
    ])
    cases["idle_exit_0_100c"] = {"model_set": modelset.load_corner("ss_cold"), "temp_c": 0.0, "seed": 1,
                                 "lanes": [0], "actions": [
                                     {"kind": "train"}, {"kind": "traffic", "words": TRAFFIC_WORDS},
                                     {"kind": "set", "values": {"temperature_c": 100.0}},
                                     {"kind": "idle", "windows": 3, "idle_words": 200},
                                     {"kind": "traffic", "words": CORNER_TRAFFIC_WORDS}]}
    cases["rzq_open"] = corner_spec("tt", [
        {"kind": "train"},
        {"kind": "set", "values": {"rzq_open": True}},
        {"kind": "refresh", "windows": 8, "gap_words": 4},
    ])
    model_set = modelset.load_corner("tt")
    cases["ramp_0_100c"] = {"model_set": model_set, "temp_c": 0.0, "seed": 1, "lanes": [0],
                            "actions": [{"kind": "train"},
                                        {"kind": "refresh", "windows": 28, "gap_words": 24,
                                         "temp_c": [0.0, 100.0], "levels": True}]}
    cases["decision_streak"] = corner_spec("tt", [
        {"kind": "train"},
        {"kind": "set", "values": {"rzq_open": True}},
        {"kind": "refresh", "windows": 17, "gap_words": 4, "hold": [A.L_COUNT_PU, A.L_COUNT_PD]},
    ])
    cases["timeout"] = corner_spec("tt", [{"kind": "train", "limit_words": 2000}],
                                   registers=[[A.TIMEOUT, 1]])
    cases["bad_writes"] = {"actions": [{"kind": "bad_writes", "writes": bad_writes()},
                                       {"kind": "write", "writes": [[A.lane_address(0, A.L_LEVEL + 4), 63]]},
                                       {"kind": "bad_writes", "writes": branch_writes()[1:]}]}
    return cases


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def level_figures(levels_mv):
    """Outer swing and level ratio (smallest step over the mean step) of four levels."""
    if len(levels_mv) != 4:
        raise ValueError(f"four levels needed, got {levels_mv!r}")
    steps = [b - a for a, b in zip(levels_mv, levels_mv[1:])]
    return levels_mv[3] - levels_mv[0], min(steps) / (sum(steps) / 3)


def dac_lsb_mv(corner):
    dac = modelset.load_corner(corner)["dac"]
    return 1e3 * (dac["v"][-1] - dac["v"][0]) / 255


def check_training(result, corner="tt"):
    """Problems of a training followed by traffic; an empty list passes."""
    problems = []
    train, traffic = result["actions"][0], result["actions"][1]
    if not train["finished"] or not train["train_done"] or train["cal_fail"]:
        problems.append(f"training ended with train_done {train['train_done']}, cal_fail "
                        f"{train['cal_fail']}, failing step {train['fail_step']}")
    codes = train["lanes"]["0"]
    swing, ratio = level_figures(codes["levels_mv"])
    target = 205 * dac_lsb_mv(corner)
    if abs(swing - target) > 2 * dac_lsb_mv(corner):
        problems.append(f"outer swing {swing:.1f} mV against a target of {target:.1f} mV")
    if ratio < 0.95:
        problems.append(f"level ratio {ratio:.3f}")
    if traffic["words"] < min(TRAFFIC_WORDS, CORNER_TRAFFIC_WORDS) - 24 or traffic["errors"]["0"] != 0:
        problems.append(f"{traffic['errors']['0']} errors in {traffic['decisions']} decisions after training")
    return problems


def codes_line(codes):
    return (f"count_pu {codes['count_pu']}, count_pd {codes['count_pd']}, cm_c {codes['cm_c']}, "
            f"cm_p {codes['cm_p']}, vref {codes['vref']}, phase {codes['phase']}, "
            f"symbol offset {codes['symbol_offset']}")


def judge(name, result, reference):
    """Cases judged from one run, each as (case, problems, notes)."""
    problems = []
    notes = []
    judged = []
    if name.startswith("training_") or name.startswith("slicer_") or name == "phase_one_ui":
        corner = name[len("training_"):] if name.startswith("training_") else "tt"
        problems += check_training(result, corner)
        notes.append(codes_line(result["actions"][0]["lanes"]["0"]))

    elif name.startswith("cal_offset"):
        problems += check_training(result)
        codes = result["actions"][0]["lanes"]["0"]
        notes.append(codes_line(codes))
        # Swap averaging must leave the settled levels where the run without offset put
        # them; an offset left in the readings would move them by 10 steps
        if reference is None:
            problems.append("no tt training to compare with")
        else:
            for key in ("count_pu", "count_pd"):
                if abs(codes[key] - reference[key]) > 1:
                    problems.append(f"{key} {codes[key]} against {reference[key]} without offset")
            for level in range(3):
                shift = codes["levels_mv"][level] - reference["levels_mv"][level]
                if abs(shift) > LEVEL_MATCH_LSB * dac_lsb_mv("tt"):
                    problems.append(f"level {level} {shift:+.1f} mV from the run without offset")
            notes.append("levels " + ", ".join(f"{v:.1f}" for v in codes["levels_mv"]) + " mV against "
                         + ", ".join(f"{v:.1f}" for v in reference["levels_mv"]))

    elif name == "refresh_idle_outward":
        problems += check_training(result)
        actions = result["actions"]
        idle, after, traffic = actions[2], actions[3], actions[4]
        before, inside = idle["before"]["lanes"]["0"], idle["inside"]["lanes"]["0"]
        if not idle["entered"] or not idle["back"]:
            problems.append("idle was not entered or not left")
        if inside["cm_c"] != before["cm_c"] or inside["phase"] != before["phase"]:
            problems.append(f"codes moved in idle: {before['cm_c']} {before['phase']} to "
                            f"{inside['cm_c']} {inside['phase']}")

        # The plant does not change between the first two windows after exit, so a
        # step in the second shows one was due in the first, which must only read
        bumped = idle["bumped"]["lanes"]["0"]["cm_c"]
        first, second = (w["lanes"]["0"]["cm_c"] for w in after["windows"][:2])
        if bumped[0] != inside["cm_c"][0] + 4:
            problems.append(f"C0 write in idle not taken: {inside['cm_c']} to {bumped}")
        if first != bumped:
            problems.append(f"first window after idle stepped the levels: {bumped} to {first}")
        if second[0] != bumped[0] - 1:
            problems.append(f"second window after idle did not step C0 toward its target: {first} to {second}")
        if traffic["errors"]["0"] != 0 or traffic["cal_fail"]:
            problems.append(f"{traffic['errors']['0']} errors after idle exit, cal_fail {traffic['cal_fail']}")
        notes.append(f"idle exit took {idle['exit_words']} words; levels {inside['cm_c']} in idle, "
                     f"{bumped} after a write of C0 + 4, then {first} and {second} in the first two windows")
        judged.append(("refresh_idle", problems, notes))

        # Jitter of 4 ps narrows every eye about its centre until both inner probes
        # of a phase fail in a window, which must then search outward, not give up
        problems, notes = [], []
        wide = actions[6]
        ends = [wide["first_word"]] + [w["word"] for w in wide["windows"]]
        lengths = [b - a for a, b in zip(ends, ends[1:])]
        start = after["windows"][-1]["lanes"]["0"]["phase"]
        end = wide["windows"][-1]["lanes"]["0"]["phase"]
        moved = max(abs(a - b) for a, b in zip(start, end))
        notes.append(f"windows of {lengths} words with 4 ps jitter, phases {start} to {end}")
        if max(lengths) < min(lengths) + 22:
            problems.append("no window searched outward after the eyes narrowed")
        if any(w["cal_fail"] for w in wide["windows"]) or moved > 4:
            problems.append(f"outward search lost a phase or moved one by {moved} codes")
        judged.append(("phase_outward", problems, notes))
        return judged

    elif name in ("idle_exit_65c", "idle_exit_0_100c"):
        problems += check_training(result, "ss_cold" if name == "idle_exit_0_100c" else "tt")
        idle, traffic = result["actions"][3], result["actions"][4]
        unsettled = int(bool(idle["status"] & EXIT_UNSETTLED))
        notes.append(f"exit in {idle['exit_words']} words, phases {idle['inside']['lanes']['0']['phase']} "
                     f"in idle, {traffic['errors']['0']} errors in {traffic['decisions']} decisions after exit, "
                     f"exit unsettled {unsettled}")
        if not idle["back"] or traffic["errors"]["0"] != 0 or traffic["cal_fail"]:
            problems.append(f"{traffic['errors']['0']} errors after idle exit, cal_fail {traffic['cal_fail']}")

    elif name == "rzq_open":
        # RZQ open: cal-fail raised, then the counts stay where they froze
        train = result["actions"][0]
        if not train["train_done"] or train["cal_fail"]:
            problems.append(f"training failed at {train['fail_step']}")
        windows = result["actions"][2]["windows"]
        flagged = [w["cal_fail"] for w in windows]
        counts = [(w["lanes"]["0"]["count_pu"], w["lanes"]["0"]["count_pd"]) for w in windows]
        trained_pu = train["lanes"]["0"]["count_pu"]
        notes.append(f"cal_fail by window {flagged}, counts {counts}, trained pull-up {trained_pu}")
        if 1 not in flagged:
            problems.append("RZQ open was not flagged")
        else:
            frozen = counts[flagged.index(1):]
            if any(c != frozen[0] for c in frozen):
                problems.append(f"counts moved after the freeze: {frozen}")
            if any(abs(c[0] - trained_pu) > 4 for c in counts):
                problems.append("a count left the 4-count clamp")

    elif name == "ramp_0_100c":
        train = result["actions"][0]
        if not train["train_done"] or train["cal_fail"]:
            problems.append(f"training at 0 C failed at {train['fail_step']}")
        windows = result["actions"][1]["windows"]
        ratios = [level_figures(w["lanes"]["0"]["levels_mv"])[1] for w in windows]
        errors = sum(w["errors"]["0"] for w in windows)
        decisions = sum(w["decisions"] for w in windows)
        flagged = [w["cal_fail"] for w in windows]
        phases = [w["lanes"]["0"]["phase"] for w in windows]
        notes.append(f"level ratio min {min(ratios):.3f} over {len(windows)} windows, phases "
                     f"{phases[0]} to {phases[-1]}, traffic errors {errors} in {decisions} decisions")
        if min(ratios) < 0.95:
            problems.append(f"level ratio fell to {min(ratios):.3f}")
        if errors or decisions < 48 * len(windows):
            problems.append(f"{errors} traffic errors in {decisions} decisions over the ramp")
        if any(flagged):
            problems.append("cal_fail raised during the ramp")

    elif name == "decision_streak":
        # Counts put back before every window: only the sixteenth same move of the
        # pull-up may freeze it, and the pull-down, whose node follows the pull-up, stays put
        windows = result["actions"][2]["windows"]
        flagged = [w["cal_fail"] for w in windows]
        frozen = [w["lane_status"] & 3 for w in windows]
        notes.append(f"cal_fail by window {flagged}, frozen counts by window {frozen}")
        if flagged[:15] != [0] * 15 or flagged[15] != 1 or not frozen[15] & 1:
            problems.append("the sixteenth window of the same move did not freeze the pull-up count")

    elif name == "timeout":
        # A time-out of 256 words ends the pull-up search, which needs about 650
        train = result["actions"][0]
        status = train["status"]
        notes.append(f"status {status:#010x} after {train['words']} words")
        if not train["cal_fail"] or train["train_done"]:
            problems.append(f"train_done {train['train_done']}, cal_fail {train['cal_fail']}")
        if not status & (1 << 12) or train["fail_step"] != "zq_pu":
            problems.append(f"time-out flag {(status >> 12) & 1}, failing step {train['fail_step']}")

    elif name == "bad_writes":
        writes = result["actions"][0]["writes"] + result["actions"][2]["writes"]
        for write in writes:
            if write["after"] != write["before"] or not write["flagged"] or write["bad_address"] != write["address"]:
                problems.append(f"write of {write['value']:#x} to {write['address']:#05x}: "
                                f"{write['before']:#x} to {write['after']:#x}, flagged {write['flagged']}")
        notes.append(f"{len(writes)} refused writes checked")

    return [(name, problems, notes)]



# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def shared_runs(cases):
    """Cases grouped by everything but their actions, each group with the
    actions that all its cases begin with.

    A group runs its shared actions once and each case's own actions from
    there (training.simulate_branches), which gives each case the result
    of its own run."""
    groups = {}
    for name, spec in cases.items():
        rest = {key: value for key, value in spec.items() if key != "actions"}
        key = json.dumps(rest, sort_keys=True)
        groups.setdefault(key, []).append(name)
    runs = []
    for names in groups.values():
        lists = [cases[name].get("actions", []) for name in names]
        shared = 0
        while (len(names) > 1 and all(len(actions) > shared for actions in lists)
               and all(actions[shared] == lists[0][shared] for actions in lists)):
            shared += 1
        if shared == 0:
            runs += [([name], 0) for name in names]
        else:
            runs.append((names, shared))
    return runs


def run_cases(names, shared, cases, folder, build):
    """One simulation for the cases in names; (name, result, error) for each."""
    try:
        if shared == 0:
            results = [training.simulate(cases[names[0]], folder / names[0], build_dir=build)]
        else:
            spec = dict(cases[names[0]], actions=cases[names[0]]["actions"][:shared])
            branches = [cases[name]["actions"][shared:] for name in names]
            results = training.simulate_branches(spec, branches, folder / names[0], build_dir=build)
        return [(name, result, None) for name, result in zip(names, results)]
    except Exception as exc:                                    # a crash is a failed case
        return [(name, None, f"{type(exc).__name__}: {exc}") for name in names]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = scenarios()
    only = sys.argv[1:]
    if only:
        unknown = [name for name in only if name not in cases]
        if unknown:
            print(f"no case {', '.join(unknown)}", file=sys.stderr)
            return 2
        cases = {name: cases[name] for name in only}
    # One build for every run, found or made before they start side by side
    _, build = training.build(folder / "sim_build", folder)
    results = {}
    runs = shared_runs(cases)
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_cases, names, shared, cases, folder, build) for names, shared in runs]
        for job in concurrent.futures.as_completed(jobs):
            for name, result, error in job.result():
                results[name] = (result, error)
    print(f"simulations = {len(runs) + 1}")

    reference = None
    tt = results.get("training_tt", (None, None))[0]
    if tt is not None:
        reference = tt["actions"][0]["lanes"]["0"]
        (folder / "trace_tt.json").write_text(json.dumps(tt["trace"]))

    failures = 0
    judged_cases = 0
    cal_fail_flagged = 0
    for name in cases:
        result, error = results[name]
        if error is not None:
            judged = [(name, [error], [])]
        else:
            try:
                judged = judge(name, result, reference)
            except (KeyError, IndexError, TypeError, ValueError) as exc:
                judged = [(name, [f"result unreadable: {exc}"], [])]
        for case, problems, notes in judged:
            judged_cases += 1
            failures += bool(problems)
            if case == "rzq_open" and not problems:
                cal_fail_flagged = 1
            print(f"case {case}: {'FAIL' if problems else 'pass'}")
            for line in notes + problems:
                print(f"    {line}")

    # Reset test: every output known on every word after reset
    try:
        reset = training.simulate({"words": 64, "reset_words": 8}, folder / "reset", test="reset_outputs",
                                  build_dir=folder / "reset_build", simulator="icarus")
        unknown = len(reset["unknown"])
        print(f"reset test: {reset['outputs']} outputs ({reset['bits']} bit samples) over "
              f"{reset['words']} words, unknown {reset['unknown']}")
    except Exception as exc:
        print(f"reset test failed to run: {exc}", file=sys.stderr)
        return 1

    print(f"cases = {judged_cases}")
    print(f"failures = {failures}")
    print(f"cal_fail_flagged = {cal_fail_flagged}")
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {reset['outputs']}")
    print(f"reset_words = {reset['words']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
