# ------------------------------------------------------------------------------
# training.py  byte controller training on the lane model
# ------------------------------------------------------------------------------

"""Training of dq_byte_ctrl on the lane model, under cocotb."""

import hashlib
import json
import os
import pathlib
import sys
import tempfile

from . import codes as codebook
from .harness import STEPS
from .model import modelset

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "logic_tb" / "tb_dq_byte_ctrl.sv"
TOPLEVEL = "tb_dq_byte_ctrl"
SHARED_BUILD = ROOT / "build" / "rtl_sim"
STAMP = "sources.sha256"

# Trainings run on Verilator, three to four times faster than Icarus on this
# controller; the reset test stays on Icarus, whose four-state values show
# an unknown output. Verilator's warnings stay in the build log.
SIMULATOR = "verilator"
BUILD_ARGS = {"verilator": ["--timing", "-Wno-fatal"], "icarus": []}
CODE_KEYS = codebook.KEYS
TRANSMIT_LAST = "post"
BENCH_STEPS = {"all": (("transmit", "receive"), None), "transmit": (("transmit",), TRANSMIT_LAST)}


class TrainingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def sources():
    files = sorted(RTL.glob("*.sv")) + [TESTBENCH]
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) < 2:
        raise TrainingError(f"RTL sources missing: {missing or RTL}")
    return files


def simulate(spec, workdir, test="scenario", build_dir=None, simulator=SIMULATOR):
    """Runs one cocotb test on the scenario spec and returns its result file.

    A run takes the build in build/rtl_sim when it was made from the present
    sources, and otherwise builds in build_dir (see build())."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    result_path = workdir / "result.json"
    if result_path.exists():
        result_path.unlink()
    _run(dict(spec, result=str(result_path)), workdir, test, build_dir, simulator)
    if not result_path.is_file():
        raise TrainingError(f"the {test} run wrote no result; see {workdir / 'sim.log'}")
    return json.loads(result_path.read_text())


def simulate_branches(spec, branches, workdir, build_dir=None, after_clean_training=None):
    """Runs the actions of spec once, then each list of actions in branches
    from the state they left, and returns one result for each branch.

    Each result is what simulate() returns for the spec with the shared
    actions followed by that branch's own. A branch flagged in
    after_clean_training runs only if a shared training finished without
    cal_fail, and its result holds "skipped" otherwise."""
    if not branches:
        raise TrainingError("simulate_branches needs at least one branch")
    flags = list(after_clean_training or [False] * len(branches))
    if len(flags) != len(branches):
        raise TrainingError("after_clean_training needs one flag for each branch")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    paths = [workdir / f"result_{index}.json" for index in range(len(branches))]
    for path in paths:
        if path.exists():
            path.unlink()
    branch_specs = [{"actions": list(actions), "result": str(path), "after_clean_training": bool(flag)}
                    for actions, path, flag in zip(branches, paths, flags)]
    _run(dict(spec, result=str(workdir / "result.json"), branches=branch_specs), workdir, "scenario", build_dir)
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise TrainingError(f"the scenario wrote no {', '.join(missing)}; see {workdir / 'sim.log'}")
    return [json.loads(path.read_text()) for path in paths]


def source_digest(simulator=SIMULATOR):
    """SHA-256 of the simulator, its build arguments and every source's name and text."""
    digest = hashlib.sha256(simulator.encode() + b"\0" + " ".join(BUILD_ARGS.get(simulator, [])).encode())
    for path in sources():
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def build(build_dir, log_dir, simulator=SIMULATOR):
    """Runner and build folder of the bench for simulator.

    A build is taken only when its stamp holds the digest of the present
    sources: first build/rtl_sim (make rtl-sim), which runs only read, then
    build_dir. Otherwise the bench is built in build_dir and stamped. A
    patched copy of the RTL therefore never runs on an older build."""
    from cocotb_tools.runner import get_runner

    if simulator not in BUILD_ARGS:
        raise TrainingError(f"no build settings for simulator {simulator!r}")
    log_dir = pathlib.Path(log_dir)
    log_dir.mkdir(parents=True, exist_ok=True)
    build_dir = pathlib.Path(build_dir).resolve()
    runner = get_runner(simulator)
    digest = source_digest(simulator)
    folders = [build_dir] if simulator != SIMULATOR else [SHARED_BUILD.resolve(), build_dir]
    for folder in folders:
        stamp = folder / STAMP
        if stamp.is_file() and stamp.read_text().strip() == digest:
            return runner, folder
    stamp = build_dir / STAMP
    if stamp.exists():
        stamp.unlink()
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 timescale=("1ps", "1ps"), log_file=log_dir / "build.log",
                 build_args=BUILD_ARGS[simulator], always=True)
    stamp.write_text(digest + "\n")
    return runner, build_dir


def _run(spec, workdir, test, build_dir, simulator=SIMULATOR):
    spec_path = workdir / "scenario.json"
    spec_path.write_text(json.dumps(spec))

    build_dir = pathlib.Path(build_dir).resolve() if build_dir is not None else workdir / "sim_build"
    runner, build_dir = build(build_dir, workdir, simulator)
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(test_module="segboostdq.logic_cases", testcase=test, hdl_toplevel=TOPLEVEL,
                hdl_toplevel_lang="verilog", timescale=("1ps", "1ps"), build_dir=build_dir, test_dir=workdir, results_xml=str(workdir / "results.xml"),
                extra_env={"SEGBOOSTDQ_SCENARIO": str(spec_path), "PYTHONPATH": python_path},
                log_file=workdir / "sim.log")


def _workdir(workdir, name):
    if workdir is not None:
        return pathlib.Path(workdir)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"segboostdq_{name}_", dir=os.environ.get("TMPDIR")))


def _spec(model_set, temp_c, seed, actions, **extra):
    modelset.check(model_set)
    return {"model_set": model_set, "temp_c": float(temp_c), "seed": int(seed), "lanes": [0],
            "actions": actions, **extra}


def _train_result(result):
    trained = result["actions"][0]
    lane = trained["lanes"]["0"]
    codes = {key: lane[key] for key in CODE_KEYS}
    codes.update({"symbol_offset": lane["symbol_offset"], "levels_mv": lane["levels_mv"],
                  "trace": result["trace"], "train_done": trained["train_done"],
                  "cal_fail": trained["cal_fail"], "fail_step": trained["fail_step"],
                  "words": trained["words"], "steps_done": trained["steps_done"]})
    return codes


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def train(model_set: dict, temp_c: float, seed: int = 1, workdir=None, registers=(),
          last_step=None, build_dir=None) -> dict:
    """Training from reset; the code set of lane 0 with its trace and flags.

    registers holds (address, value) writes made before training starts, for
    example a wider symbol offset window (harness.SYMBOL_FIRST, SYMBOL_COUNT).
    With last_step the run stops once the controller has left that step, and
    steps_done tells whether every step up to it finished without a failure.
    """
    if last_step is not None and last_step not in STEPS[1:STEPS.index("traffic")]:
        raise TrainingError(f"{last_step!r} is no training step")
    if "receive" not in modelset.parts(model_set) and (
            last_step is None or STEPS.index(last_step) > STEPS.index(TRANSMIT_LAST)):
        raise TrainingError("a model set of the transmit part alone trains up to the "
                            f"{TRANSMIT_LAST} step only")
    action = {"kind": "train"}
    if last_step is not None:
        action["last_step"] = last_step
    spec = _spec(model_set, temp_c, seed, [action], registers=[list(r) for r in registers])
    return _train_result(simulate(spec, _workdir(workdir, "train"), build_dir=build_dir))


def _idle_actions(idle_windows, idle_words, traffic_words, temp_in_idle):
    actions = [{"kind": "traffic", "words": 64}]
    if temp_in_idle is not None:
        actions.append({"kind": "set", "values": {"temperature_c": float(temp_in_idle)}})
    return actions + [{"kind": "idle", "windows": idle_windows, "idle_words": idle_words},
                      {"kind": "traffic", "words": traffic_words}]


def _idle_result(result):
    after = result["actions"][-1]
    return {"codes": _train_result(result), "idle": result["actions"][-2], "errors": after["errors"]["0"],
            "decisions": after["decisions"], "words": after["words"], "cal_fail": after["cal_fail"]}


def _ramp_actions(temp_from, temp_to, windows, gap_words):
    return [{"kind": "refresh", "windows": windows, "gap_words": gap_words,
             "temp_c": [float(temp_from), float(temp_to)], "levels": True}]


def _ramp_result(result):
    return {"codes": _train_result(result), "windows": result["actions"][1]["windows"]}


def idle_exit(model_set: dict, temp_c: float, seed: int = 1, workdir=None, idle_windows=3,
              idle_words=200, traffic_words=256, temp_in_idle=None, registers=(),
              build_dir=None) -> dict:
    """Training, traffic, idle with refresh windows, exit and traffic again.

    temp_in_idle moves the plant to another temperature on entry to idle.
    Returns the codes, the idle record and the traffic errors after exit.
    """
    actions = [{"kind": "train"}] + _idle_actions(idle_windows, idle_words, traffic_words, temp_in_idle)
    result = simulate(_spec(model_set, temp_c, seed, actions, registers=[list(r) for r in registers]),
                      _workdir(workdir, "idle"), build_dir=build_dir)
    return _idle_result(result)


def ramp(model_set: dict, temp_from: float = 0.0, temp_to: float = 100.0, seed: int = 1,
         workdir=None, windows=32, gap_words=24, registers=(), build_dir=None) -> dict:
    """Training at temp_from, then refresh windows while the temperature moves to temp_to.

    Each window record holds the temperature, the codes of lane 0, the held
    levels with TAPEN low and the traffic errors since the window before.
    """
    actions = [{"kind": "train"}] + _ramp_actions(temp_from, temp_to, windows, gap_words)
    result = simulate(_spec(model_set, temp_from, seed, actions, registers=[list(r) for r in registers]),
                      _workdir(workdir, "ramp"), build_dir=build_dir)
    return _ramp_result(result)


def idle_exit_and_ramp(model_set: dict, temp_c: float = 0.0, temp_to: float = 100.0, seed: int = 1,
                       workdir=None, build_dir=None) -> tuple:
    """idle_exit() with temp_in_idle at temp_to and ramp() from temp_c to
    temp_to, on one training: both start from reset alike, so the training
    runs once and each scenario goes on from its end.

    A controller that stopped with cal-fail takes no idle request, so idle
    exit runs only after a clean training and is None otherwise. The ramp
    always runs, and after a failed training it holds the codes left over
    the temperatures, with no window served."""
    spec = _spec(model_set, temp_c, seed, [{"kind": "train"}], registers=[])
    idle, ramped = simulate_branches(spec, [_idle_actions(3, 200, 256, temp_to),
                                            _ramp_actions(temp_c, temp_to, 32, 24)],
                                     _workdir(workdir, "idle_ramp"), build_dir=build_dir,
                                     after_clean_training=[True, False])
    return (None if idle.get("skipped") else _idle_result(idle)), _ramp_result(ramped)


# ------------------------------------------------------------------------------
# Codes for a bench
# ------------------------------------------------------------------------------

def report_training(trained, report=print, warn=None) -> bool:
    """Prints the flags and words of a training and returns its cal-fail.

    A training that the controller ended with cal-fail is a result: the
    bench goes on with the codes left in the registers and says so. A run
    that ended with neither train_done nor cal-fail gave no result and
    raises TrainingError."""
    done, failed = bool(trained["train_done"]), bool(trained["cal_fail"])
    if not done and not failed:
        raise TrainingError(f"training ended after {trained['words']} words with neither train_done "
                            "nor cal-fail")
    report(f"train_done = {int(done)}")
    report(f"train_cal_fail = {int(failed)}")
    report(f"train_words = {trained['words']}")
    if failed:
        _warn(warn, f"warning: the controller raised cal-fail at step {trained['fail_step']}; "
                    "the bench goes on with the codes it left in the registers")
    return failed


def _warn(warn, message):
    if warn is None:
        print(message, file=sys.stderr)
    else:
        warn(message)


def bench_codes(folder, generator, report=print, steps="all", warn=None, noise_runs=True):
    """Block runs at the sign-off corner and its temperature, the model set,
    and training on it.

    steps "all" trains to traffic. steps "transmit" runs ZQ, levels and the
    post levels only, on a model set of the transmit part (DC laws and bias),
    and its train_done then says that those steps finished. Its vref and
    phase codes are whatever the registers held when the run stopped, so
    they are not to be used.
    A training that ends in cal-fail leaves its codes in the registers, and
    the bench runs with those, so that its figures still show what they
    give (report_training). noise_runs=False leaves out the noise runs of
    a set whose noise figures the bench neither prints nor trains on
    (characterize). Returns the model set, the code set and the training
    result.
    """
    from .model import characterize

    if steps not in BENCH_STEPS:
        raise TrainingError(f"steps must be one of {sorted(BENCH_STEPS)}, not {steps!r}")
    parts, last_step = BENCH_STEPS[steps]
    corner = characterize.Corner.from_environment(pathlib.Path(folder) / "blocks")
    model_set = characterize.characterize(corner, generator, temps=(corner.temp_c,), parts=parts,
                                          noise_runs=noise_runs)
    report(f"block_runs = {len(corner.cpu_s)}")
    report(f"block_runs_cpu_s = {sum(corner.cpu_s.values()):.0f}")
    report(f"block_runs_default_solver = {len(corner.fallbacks)}")

    trained = train(model_set, corner.temp_c, seed=1, workdir=pathlib.Path(folder) / "train",
                    last_step=last_step)
    if last_step is not None:
        trained["train_done"] = trained["steps_done"]
    report_training(trained, report, warn)
    codes = {key: trained[key] for key in codebook.KEYS if key in trained}
    if "cm_c" in codes:
        driven = codebook.port_levels(codes["cm_c"])
        if driven != list(codes["cm_c"]):
            _warn(warn, f"note: the level codes left, {codes['cm_c'][:3]}, put a branch code outside "
                        f"-63..63; the ports hold it there, so the bench runs with {driven[:3]}")
            codes["cm_c"] = driven
    codebook.check(codes)
    return model_set, codes, trained
