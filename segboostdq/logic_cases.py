# ------------------------------------------------------------------------------
# logic_cases.py  cocotb scenarios of the byte controller on lane plants
# ------------------------------------------------------------------------------

import copy
import json
import os
import sys
import traceback

import cocotb

from .harness import (Bench, CTRL, LANE_ENABLE, STATUS, BAD_ADDRESS, STEPS, decode_static,
                      lane_address, level_codes, signed32, L_ERRORS, L_STATUS, STATIC_BITS)
from .model import modelset
from .model.plant import Plant

WAIT_START, TRAFFIC, IDLE = STEPS.index("wait_start"), STEPS.index("traffic"), STEPS.index("idle")
TRAIN_LIMIT_WORDS = 60000
STEP_LIMIT_WORDS = 20000


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------

def make_plant(spec, lane):
    model_set = copy.deepcopy(spec["model_set"])
    shift = spec.get("strobe_shift_ps")
    if shift:
        # Both temperature rows move, so the shift holds over a ramp
        phase, amount = int(shift[0]), float(shift[1])
        for row in model_set["timing"]["strobe_ps"]:
            row[phase] += amount
    modelset.check(model_set)
    plant = Plant(model_set, seed=int(spec.get("seed", 1)) + lane)
    plant.temperature_c = float(spec["temp_c"])
    if "cal_offset_mv" in spec:
        plant.cal_offset_mv = float(spec["cal_offset_mv"])
    if "slicer_offset_mv" in spec:
        plant.slicer_offset_mv = [float(v) for v in spec["slicer_offset_mv"]]
    return plant


def held_levels(plant, ports):
    """Settled TX levels with the found codes, TAPEN low and the post stage off."""
    probe = Plant(plant.model_set, seed=plant.seed)
    probe.temperature_c = plant.temperature_c
    quiet = dict(ports, tapen=0, cm_pb=[0, 0, 0], cm_en=1)
    probe.apply({key: quiet[key] for key in ("count_pu", "count_pd", "post_count", "tapen",
                                             "cm_b", "cm_pb", "cm_en")})
    probe.advance_ns(1e6)
    return [probe.level_mv(symbol) for symbol in range(4)]


# ------------------------------------------------------------------------------
# Actions
# ------------------------------------------------------------------------------

def lane_ports(bench, lane):
    static = int(bench.tb.lanes_static.value)
    return decode_static((static >> (STATIC_BITS * lane)) & ((1 << STATIC_BITS) - 1))


def snapshot(bench):
    done, fail = bench.flags()
    lanes = {}
    for lane, plant in bench.plants.items():
        ports = lane_ports(bench, lane)
        lanes[str(lane)] = {
            "count_pu": ports["count_pu"], "count_pd": ports["count_pd"],
            "cm_c": level_codes(ports["cm_b"]), "vref": ports["vref"], "phase": ports["phase"],
            "temp_c": plant.temperature_c,
        }
    return {"word": bench.words, "train_done": done, "cal_fail": fail, "step": STEPS[bench.step()],
            "lanes": lanes}


async def act_train(bench, action):
    """Training from CTRL start, to traffic or, with last_step, until the
    controller has left that step."""
    first = bench.words
    last = STEPS.index(action["last_step"]) if action.get("last_step") else None
    await bench.write(CTRL, 1)
    await bench.tick(4)
    if last is None:
        finished = await bench.wait_for(
            lambda: bench.step() in (TRAFFIC, 0), int(action.get("limit_words", TRAIN_LIMIT_WORDS)))
    else:
        finished = await bench.wait_for(
            lambda: bench.step() > last or bench.step() == 0, int(action.get("limit_words", TRAIN_LIMIT_WORDS)))
    # With last_step the controller goes on into the next step while the
    # codes are read back, so the flags are taken as the run stops.
    step = bench.step()
    done, fail = bench.flags()
    status = await bench.read(STATUS)
    if last is None:
        done, fail = bench.flags()
    failed = bool(status & 0x200)
    result = {"finished": finished, "words": bench.words - first, "status": status,
              "train_done": done, "cal_fail": fail,
              "fail_step": STEPS[(status >> 4) & 0xF] if failed else None,
              "lane_fail": (status >> 16) & 0xFF, "lanes": {},
              "steps_done": int(finished and step != 0 and not failed and not fail
                                and (last is not None or bool(done)))}
    for lane, plant in bench.plants.items():
        codes = await bench.lane_codes(lane)
        codes["levels_mv"] = held_levels(plant, lane_ports(bench, lane))
        result["lanes"][str(lane)] = codes
    return result


async def act_traffic(bench, action):
    await bench.write(CTRL, 2)
    counted = 0
    for _ in range(int(action["words"])):
        await bench.tick()
        counted += int(bench.dut.sequencer.traffic.value)
    errors = {str(lane): await bench.read(lane_address(lane, L_ERRORS)) for lane in bench.plants}
    return {"words": counted, "decisions": 48 * counted, "errors": errors,
            "cal_fail": bench.flags()[1]}


async def act_set(bench, action):
    for lane, plant in bench.plants.items():
        for key, value in action["values"].items():
            setattr(plant, key, value)
    return {"set": action["values"]}


async def window(bench, limit):
    """One refresh window; returns once the controller is back in traffic or idle."""
    bench.tb.refresh_window.value = 1
    await bench.tick(4)
    bench.tb.refresh_window.value = 0
    await bench.tick(2)
    return await bench.wait_for(lambda: bench.step() in (TRAFFIC, IDLE), limit)


async def act_refresh(bench, action):
    """Refresh windows, optionally over a temperature ramp, with traffic between them."""
    count = int(action["windows"])
    gap = int(action.get("gap_words", 16))
    ramp = action.get("temp_c")
    records = []
    first_word = bench.words
    lane = min(bench.plants)
    held = {offset: await bench.read(lane_address(lane, offset)) for offset in action.get("hold", [])}
    for index in range(count):
        # Codes put back by the bus before each window, so their loop asks for the same move again
        for offset, value in held.items():
            await bench.write(lane_address(lane, offset), value)
        if ramp:
            temp = ramp[0] + (ramp[1] - ramp[0]) * index / max(count - 1, 1)
            for plant in bench.plants.values():
                plant.temperature_c = temp
        # A controller stopped by a failed training serves no window, so the
        # codes it left are held over the ramp rather than waiting each window out
        if bench.step() == WAIT_START:
            served = False
        else:
            served = await window(bench, STEP_LIMIT_WORDS)
        errors_before = {lane: await bench.read(lane_address(lane, L_ERRORS)) for lane in bench.plants}
        counted = 0
        for _ in range(gap):
            await bench.tick()
            counted += int(bench.dut.sequencer.traffic.value)
        record = snapshot(bench)
        record["decisions"] = 48 * counted
        record["lane_status"] = await bench.read(lane_address(lane, L_STATUS))
        record["served"] = served
        record["errors"] = {str(lane): await bench.read(lane_address(lane, L_ERRORS)) - errors_before[lane]
                            for lane in bench.plants}
        if action.get("levels"):
            for lane, plant in bench.plants.items():
                record["lanes"][str(lane)]["levels_mv"] = held_levels(plant, lane_ports(bench, lane))
        records.append(record)
    return {"windows": records, "first_word": first_word}


async def act_idle(bench, action):
    """Idle with refresh windows inside, then exit; the words to traffic are counted."""
    bench.tb.idle_req.value = 1
    entered = await bench.wait_for(lambda: bench.step() == IDLE, STEP_LIMIT_WORDS)
    before = snapshot(bench)
    windows = []
    for index in range(int(action.get("windows", 0))):
        served = await window(bench, STEP_LIMIT_WORDS)
        await bench.tick(int(action.get("gap_words", 16)))
        record = snapshot(bench)
        record["served"] = served
        windows.append(record)
    await bench.tick(int(action.get("idle_words", 0)))
    inside = snapshot(bench)

    # A code moved by the bus in idle must be left alone by the first window after exit
    for offset, delta in action.get("bumps", []):
        address = lane_address(min(bench.plants), offset)
        value = signed32(await bench.read(address))
        await bench.write(address, value + delta)
    bumped = snapshot(bench)
    bench.tb.idle_req.value = 0
    first = bench.words
    back = await bench.wait_for(lambda: bench.step() == TRAFFIC, STEP_LIMIT_WORDS)
    exit_words = bench.words - first
    return {"entered": entered, "back": back, "exit_words": exit_words, "status": await bench.read(STATUS),
            "before": before, "inside": inside, "bumped": bumped, "windows": windows}


async def act_bad_writes(bench, action):
    """Each write is checked against the register before and after it."""
    outcomes = []
    for address, value, read_back in action["writes"]:
        watch = read_back if read_back is not None else address
        await bench.write(CTRL, 2)
        # The bad-write flag itself sits in STATUS bit 31
        keep = 0x7FFFFFFF if watch == STATUS else 0xFFFFFFFF
        before = await bench.read(watch) & keep
        await bench.write(address, value)
        after = await bench.read(watch) & keep
        status = await bench.read(STATUS)
        bad_address = await bench.read(BAD_ADDRESS)
        outcomes.append({"address": address, "value": value, "before": before, "after": after,
                         "flagged": (status >> 31) & 1, "bad_address": bad_address})
    return {"writes": outcomes}


async def act_write(bench, action):
    for address, value in action["writes"]:
        await bench.write(address, value)
    return {"written": len(action["writes"])}


async def act_wait(bench, action):
    await bench.tick(int(action["words"]))
    return snapshot(bench)


ACTIONS = {
    "train": act_train, "traffic": act_traffic, "set": act_set, "refresh": act_refresh,
    "idle": act_idle, "bad_writes": act_bad_writes, "write": act_write, "wait": act_wait,
}


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@cocotb.test()
async def scenario(dut):
    """Runs the actions of the scenario file named in SEGBOOSTDQ_SCENARIO."""
    path = os.environ["SEGBOOSTDQ_SCENARIO"]
    with open(path) as handle:
        spec = json.load(handle)

    lanes = [int(lane) for lane in spec.get("lanes", [0])]
    plants = {lane: make_plant(spec, lane) for lane in lanes} if "model_set" in spec else {}
    bench = Bench(dut, plants)
    await bench.reset()
    bench.start_loop()
    await bench.write(LANE_ENABLE, sum(1 << lane for lane in lanes))
    for address, value in spec.get("registers", []):
        await bench.write(address, value)

    results = await run_actions(bench, spec.get("actions", []))
    branches = spec.get("branches", [])
    if not branches:
        write_result(spec["result"], bench, results)
        return

    # Every branch but the last runs in a copy of this simulator made by
    # fork, while this one waits, so that the shared actions run once.
    for index, branch in enumerate(branches):
        last = index == len(branches) - 1
        if not last:
            sys.stdout.flush()
            sys.stderr.flush()
            child = os.fork()
            if child:
                _, status = os.waitpid(child, 0)
                code = os.waitstatus_to_exitcode(status)
                if code != 0:
                    raise RuntimeError(f"branch {index} of the scenario exited with {code}")
                continue
        try:
            if branch.get("after_clean_training") and not trained_cleanly(results):
                write_result(branch["result"], bench, results, skipped=True)
            else:
                write_result(branch["result"], bench, results + await run_actions(bench, branch["actions"]))
        except BaseException:
            if last:
                raise
            traceback.print_exc()
            sys.stderr.flush()
            os._exit(1)
        if not last:
            sys.stdout.flush()
            os._exit(0)


async def run_actions(bench, actions):
    return [{"kind": action["kind"], **await ACTIONS[action["kind"]](bench, action)} for action in actions]


def trained_cleanly(results):
    return any(r["kind"] == "train" and r["train_done"] and not r["cal_fail"] for r in results)


def write_result(path, bench, results, skipped=False):
    output = {"actions": results, "words": bench.words, "trace": bench.trace}
    if skipped:
        output["skipped"] = True
    with open(path, "w") as handle:
        json.dump(output, handle)


OUTPUTS = ("prdata", "pready", "tx_m", "tx_l", "count_pu", "count_pd", "post_count", "tapen",
           "cm_b", "cm_pb", "cm_en", "vref", "phase", "cal_dac", "cal_sel", "cal_swap", "cal_clk",
           "cal_fail", "train_done")


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit must be 0 or 1 on every word after reset."""
    path = os.environ["SEGBOOSTDQ_SCENARIO"]
    with open(path) as handle:
        spec = json.load(handle)
    bench = Bench(dut, {})
    await bench.reset(cycles=int(spec.get("reset_words", 8)))
    unknown = set()
    bits = 0
    samples = 0
    for _ in range(int(spec.get("words", 64))):
        await bench.tick()
        samples += 1
        for name in OUTPUTS:
            value = getattr(dut, name).value
            bits += len(value)
            if not value.is_resolvable:
                unknown.add(name)
    with open(spec["result"], "w") as handle:
        json.dump({"outputs": len(OUTPUTS), "unknown": sorted(unknown), "bits": bits,
                   "words": samples}, handle)
