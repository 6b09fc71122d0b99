# ------------------------------------------------------------------------------
# spice.py  ngspice runs in a folder, with the log checked
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import resource
import subprocess

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines in an ngspice log that void a run even when it exits 0
# A failed gmin stepping is not fatal: ngspice goes on to source stepping,
# and an operating point that fails there too ends in the lines below.
FATAL = [
    r"^Error",
    r"\berror\b.*:",
    r"simulation\(s\) aborted",
    r"doAnalyses: TRAN:  Timestep too small",
    r"Timestep too small",
    r"source stepping failed",
    r"no such vector",
    r"cannot open",
    r"could not find",
    r"unknown subckt",
    r"Unknown device",
]


class SpiceError(Exception):
    pass


ROOT = pathlib.Path(__file__).resolve().parent.parent


def level(name):
    """A level above the leaf cells, from spice/.

    A folder named by SEGBOOSTDQ_LEVELS holds copies of some levels that
    stand in for those of spice/, so that make wireload can run the benches
    on its own netlists without touching CI's."""
    folder = os.environ.get("SEGBOOSTDQ_LEVELS")
    if folder:
        if not pathlib.Path(folder).is_dir():
            raise SpiceError(f"SEGBOOSTDQ_LEVELS names no folder: {folder}")
        path = pathlib.Path(folder) / name
        if path.is_file():
            return path.resolve()
    path = ROOT / "spice" / name
    if not path.is_file():
        raise SpiceError(f"no level {name} in spice/")
    return path


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    path = pathlib.Path(root) / "asap7"
    if not path.is_dir():
        raise SpiceError(f"no ASAP7 kit at {path}")
    return path


def write_spiceinit(folder):
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {kit() / 'models' / 'osdi' / 'bsimcmg.osdi'}",
        "",
    ])
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


def corner_header(process, vdd, temp, rscale, cscale, seed=1):
    """The corner lines that sign-off writes, for runs outside it."""
    return "\n".join([
        f"* {process} {vdd} V {temp} C",
        f".include {kit() / 'models' / 'ngspice' / MODELS[process]}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={rscale}",
        f".param cscale={cscale}",
        "",
    ])


def tran(step_ps, stop_ps):
    """A transient line whose stop time falls half a step past the grid.

    ngspice 45 aborted a pulse run at ss_cold with "timestep too small"
    exactly at a stop time on the step grid; half a step later it ends cleanly.
    """
    return f"tran {step_ps:g}p {stop_ps + 0.5 * step_ps:.1f}p 0 {step_ps:g}p"


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, timeout_s=3600, done_marker=None):
    """Run one deck in batch mode and return its log text.

    The run fails on a non-zero exit, on any fatal line in the log, or when
    done_marker (a string the deck echoes after its analyses) is missing.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"{name}: ngspice ran past {timeout_s} s") from error
    text = log.read_text()
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {result.returncode}; see {log}")
    for pattern in FATAL:
        match = re.search(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise SpiceError(f"{name}: ngspice log: {line.strip()}; see {log}")
    if done_marker is not None and done_marker not in text:
        raise SpiceError(f"{name}: the analysis did not finish ({done_marker!r} missing); see {log}")
    return text


OP_FAILED = "operating point could not be simulated"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def signoff_environment():
    """Header, netlist, run folder and supply of a command bench run by signoff."""
    values = [os.environ.get(name) for name in ENVIRONMENT]
    if not all(values):
        raise SpiceError(f"run under signoff ({', '.join(ENVIRONMENT)})")
    header, netlist, folder, vdd_text = values
    try:
        vdd = float(vdd_text)
    except ValueError as error:
        raise SpiceError(f"SIGNOFF_VDD is not a number: {vdd_text!r}") from error
    return header, netlist, pathlib.Path(folder), vdd


def operating_point_failed(folder, name):
    """True when the log of run NAME says its operating point failed."""
    log = pathlib.Path(folder) / f"{name}.log"
    return log.is_file() and OP_FAILED in log.read_text()


def nodesets(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, flags=re.IGNORECASE)
        if not match:
            raise ValueError(f"node file line {number} is not a node voltage: {line!r}")
        volts = float(match.group(2))
        if not math.isfinite(volts):
            raise ValueError(f"node file line {number} holds {match.group(2)}")
        lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise ValueError("the node file holds no node voltage")
    return "\n".join(lines) + "\n"


def merged_nodesets(texts):
    """One .nodeset per node from several wrnodev node files, the first
    file that holds a node giving its value."""
    seen, lines = set(), []
    for text in texts:
        for line in nodesets(text).splitlines():
            node = line[len(".nodeset v("):line.index(")=")]
            if node not in seen:
                seen.add(node)
                lines.append(line)
    return "\n".join(lines) + "\n"


def part_hints(build, folder, name, parts, timeout_s):
    """Operating points of the parts of a deck, merged into a .nodeset file.

    parts is a list of (part, solvers): each part runs with its solvers in
    turn until one finds its operating point. Returns the file name, or
    None when some part found none, and the number of solver changes.
    """
    folder = pathlib.Path(folder)
    texts, retries = [], 0
    for part, solvers in parts:
        node_file = folder / f"{name}_{part}_op.ic"
        for index, solver in enumerate(solvers):
            if node_file.exists():
                node_file.unlink()
            run_name = f"{name}_{part}_op_{solver or 'default'}"
            try:
                run(build(solver, node_file.name, None, part), folder, run_name, timeout_s, f"{name}_op_done")
            except SpiceError:
                if not operating_point_failed(folder, run_name):
                    raise
                if index + 1 < len(solvers):
                    retries += 1
                continue
            if not node_file.is_file():
                raise SpiceError(f"{run_name}: the operating point wrote no node file {node_file}")
            texts.append(node_file.read_text())
            break
        else:
            return None, retries
    hints = folder / f"{name}_hints.sp"
    hints.write_text(merged_nodesets(texts))
    return hints.name, retries


def run_klu(build, folder, name, timeout_s, done_marker, parts=()):
    """Run a transient deck with KLU from an operating point found on its own deck.

    build(solver, node_file, nodeset_file) returns the deck text: with
    node_file an operating point only, written there by wrnodev and
    followed by the echo NAME_op_done; with nodeset_file the transient
    reading it as .nodeset. The operating point runs with KLU, and with the
    default solver where KLU's fails. The transient then runs as NAME, or
    as NAME_klu_nodeset after such a restart. Returns the number of
    restarts with another solver and the name of the transient run.

    With parts, build takes a fourth argument, the part, and the operating
    point first runs on each part alone (part_hints). The whole deck then
    starts from their merged node voltages, and from nothing only when a
    part found no operating point or KLU failed from them.
    """
    folder = pathlib.Path(folder)
    node_file = folder / f"{name}_op.ic"
    if node_file.exists():
        node_file.unlink()
    hints, retries = part_hints(build, folder, name, parts, timeout_s) if parts else (None, 0)
    transient = name
    try:
        run(build("klu", node_file.name, hints), folder, f"{name}_op_klu", timeout_s, f"{name}_op_done")
    except SpiceError:
        if not operating_point_failed(folder, f"{name}_op_klu"):
            raise
        retries += 1
        transient = f"{name}_klu_nodeset"
        if node_file.exists():
            node_file.unlink()
        run(build("", node_file.name, None), folder, f"{name}_op", timeout_s, f"{name}_op_done")
    if not node_file.is_file():
        raise SpiceError(f"{name}: the operating point wrote no node file {node_file}")
    nodeset_file = folder / f"{name}_nodeset.sp"
    nodeset_file.write_text(nodesets(node_file.read_text()))

    # KLU from that point
    run(build("klu", None, nodeset_file.name), folder, transient, timeout_s, done_marker)
    return retries, transient


def values(text, names):
    """Read 'name = number' lines printed by a deck; every name must appear."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not matches:
            raise SpiceError(f"no value printed for {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError as error:
            raise SpiceError(f"value of {name} is not a number: {matches[-1]}") from error
    return found
