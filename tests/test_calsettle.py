# ------------------------------------------------------------------------------
# test_calsettle.py  cal reading timing, SAR path and settling errors
# ------------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy as np
import pytest

from segboostdq import calsettle, pwl, zq
from segboostdq.calsettle import CalSettleError, MissingCode

from fake_spice import FakeRun
import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
bench = scripts.load("benches/cal_settle.py", "cal_settle_bench")

VDD = 0.7
STEP = 0.002
PATH_A = [128, 64, 32, 16, 24, 28, 26, 27]
PATH_B = [128, 192, 224, 208, 200, 204, 202, 201]


def linear():
    return {code: 0.175 + STEP * code for code in range(256)}


# ------------------------------------------------------------------------------
# SAR path
# ------------------------------------------------------------------------------

def test_sar_pass_between_27_and_28():
    steps, trip = calsettle.sar_pass(linear(), calsettle.midpoint(linear(), 27))
    assert [code for _, code, _ in steps] == PATH_A
    assert [above for _, _, above in steps] == [0, 0, 0, 1, 1, 0, 1, 1]
    assert [bit for bit, _, _ in steps] == [7, 6, 5, 4, 3, 2, 1, 0]
    assert trip == 27


def test_sar_pass_between_200_and_201():
    steps, trip = calsettle.sar_pass(linear(), calsettle.midpoint(linear(), 200))
    assert [code for _, code, _ in steps] == PATH_B
    assert [above for _, _, above in steps] == [1, 1, 0, 0, 1, 0, 0, 0]
    assert trip == 200


def test_sar_pass_follows_the_static_transfer():
    static = linear()
    static[24] = static[28] + 0.001        # a code above the pad although below 27
    steps, trip = calsettle.sar_pass(static, calsettle.midpoint(static, 27))
    assert [code for _, code, _ in steps] == [128, 64, 32, 16, 24, 20, 22, 23]
    assert trip == 23


def test_ideal_path():
    assert calsettle.ideal_path(27) == PATH_A
    assert calsettle.ideal_path(200) == PATH_B


def test_missing_static_output_fails():
    static = {code: value for code, value in linear().items() if code != 24}
    with pytest.raises(MissingCode) as raised:
        calsettle.sar_pass(static, calsettle.midpoint(static, 27))
    assert raised.value.code == 24
    with pytest.raises(MissingCode):
        calsettle.midpoint({27: 0.23}, 27)


def test_reading_plan_repeats_the_pass_with_swap():
    plan, trip = calsettle.reading_plan("A", 4, linear(), calsettle.midpoint(linear(), 27), 4, 0)
    assert trip == 27
    assert len(plan) == 16
    assert [decision.swap for decision in plan] == [0] * 8 + [1] * 8
    assert [decision.code for decision in plan] == PATH_A * 2
    assert [decision.expected for decision in plan] == [0, 0, 0, 1, 1, 0, 1, 1] * 2
    assert [decision.change for decision in plan] == list(range(4, 84, 5))
    assert calsettle.reading_end(4, 4) == 84


# ------------------------------------------------------------------------------
# Decision timing
# ------------------------------------------------------------------------------

def test_trial_edges():
    assert calsettle.trial_edges(4, 0, 4) == (4, 8)
    assert calsettle.trial_edges(4, 1, 4) == (9, 13)
    assert calsettle.trial_edges(4, 8, 4) == (44, 48)
    assert calsettle.trial_edges(0, 2, 7) == (16, 23)


def test_clock_edge_used_with_rises_on_even_edges():
    # the decision comes 2 and 3 words after the code in turn
    assert calsettle.clock_edge_used(8, 0) == 6
    assert calsettle.clock_edge_used(13, 0) == 12
    assert calsettle.clock_edge_used(18, 0) == 16
    plan, _ = calsettle.reading_plan("A", 4, linear(), calsettle.midpoint(linear(), 27), 4, 0)
    assert [decision.clock - decision.change for decision in plan[:4]] == [2, 3, 2, 3]


def test_clock_edge_used_with_rises_on_odd_edges():
    assert calsettle.clock_edge_used(8, 1) == 7
    assert calsettle.clock_edge_used(13, 1) == 11
    plan, _ = calsettle.reading_plan("A", 4, linear(), calsettle.midpoint(linear(), 27), 4, 1)
    assert [decision.clock - decision.change for decision in plan[:4]] == [3, 2, 3, 2]


def test_no_clock_rise_ahead_of_the_capture_fails():
    with pytest.raises(CalSettleError):
        calsettle.clock_edge_used(0, 0)


def test_rise_at_picks_the_rise_of_its_word_edge():
    rises = np.array([calsettle.bench_time(edge) + 20e-12 for edge in range(0, 20, 2)])
    assert calsettle.rise_at(rises, 6) == pytest.approx(calsettle.bench_time(6) + 20e-12)
    # an edge of the other parity has no rise
    with pytest.raises(CalSettleError):
        calsettle.rise_at(rises, 7)
    with pytest.raises(CalSettleError):
        calsettle.rise_at(rises, 40)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stepped_points():
    points = calsettle.stepped_points(0.0, [(2, 0.7), (3, 0.7), (5, 0.0)])
    t2, t5 = calsettle.bench_time(2), calsettle.bench_time(5)
    assert points == [(0.0, 0.0), (t2, 0.0), (t2 + calsettle.EDGE_S, 0.7),
                      (t5, 0.7), (t5 + calsettle.EDGE_S, 0.0)]
    with pytest.raises(CalSettleError):
        calsettle.stepped_points(0.0, [(5, 0.7), (5, 0.0)])


def test_swap_falls_at_each_done():
    plan, _ = calsettle.reading_plan("A", 4, linear(), calsettle.midpoint(linear(), 27), 4, 0)
    changes = calsettle.swap_changes(plan, [84])
    assert (44, 1) in changes and (39, 0) in changes
    assert changes[-1] == (84, 0)


def corners_of(source_lines):
    """(time, level) corners of a PWL source written by pwl.source_lines."""
    words = " ".join(line[1:] for line in source_lines[1:-1]).split()
    return [(float(words[n][:-1]) * 1e-12, float(words[n + 1])) for n in range(0, len(words), 2)]


def test_transient_sources_carry_the_planned_codes_and_pads():
    static = linear()
    pads = {name: calsettle.midpoint(static, low) for name, low in bench.LOW_CODES.items()}
    plan, trips, ends = bench.plan_readings(static, pads, 4)
    assert trips == {"A": 27, "B": 200}
    assert ends == [84, 166]
    assert plan[16].change == 86
    text = bench.transient_deck("header.spice", "cells.spice", VDD, plan, pads, ends, "readings.dat")
    lines = text.splitlines()
    sources = {}
    for index, line in enumerate(lines):
        if line.endswith("pwl("):
            end = lines.index("+ )", index)
            sources[line.split()[0]] = corners_of(lines[index:end + 1])

    def code_at(time):
        return sum(1 << bit for bit in range(8) if pwl.level_at(sources[f"VB{bit}S"], time) > VDD / 2)

    assert code_at(calsettle.bench_time(3)) == 255
    for decision in plan:
        middle = calsettle.bench_time(decision.change) + 0.5e-9
        assert code_at(middle) == decision.code
        assert (pwl.level_at(sources["VSWAPS"], middle) > VDD / 2) == bool(decision.swap)
        assert pwl.level_at(sources["VPADS"], middle) == pytest.approx(pads[decision.reading], abs=1e-6)
    assert code_at(calsettle.bench_time(85)) == plan[15].code
    assert pwl.level_at(sources["VSWAPS"], calsettle.bench_time(85)) == 0.0


def test_deck_drives_every_control_through_its_source_resistance():
    static = linear()
    pads = {name: calsettle.midpoint(static, low) for name, low in bench.LOW_CODES.items()}
    plan, _, ends = bench.plan_readings(static, pads, 4)
    for text in (bench.transient_deck("h.spice", "c.spice", VDD, plan, pads, ends, "r.dat"),
                 bench.static_deck("h.spice", "c.spice", VDD, [27, 28], "s.rec")):
        lines = text.splitlines()
        netlist = lines[:lines.index(".control")]
        assert not [line for line in netlist if line and line[0].upper() in "EFGHB"]
        for net in bench.CONTROLS:
            ohms = 100 if net == "ck" else 200
            assert f"R{net.upper()}S {net}src {net} {ohms}" in lines
        call = next(line for line in lines if line.startswith("XCAL "))
        assert call.split()[1:] == ["VDD", "VDDQ", "VSS", "ck", "sel", "pdsel", "swap",
                                    *[f"b{bit}" for bit in range(8)], "pad", "zq", "zqpd",
                                    "outp", "outn", "cal_path"]


def test_static_deck_alters_only_the_bits_that_change():
    text = bench.static_deck("h.spice", "c.spice", VDD, [27, 28], "s.rec")
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert alters == ["alter vb0s dc = 0.000000", "alter vb1s dc = 0.000000", "alter vb2s dc = 0.700000"]
    assert "VB4S b4src 0 dc 0.700000" in text and "VB2S b2src 0 dc 0.000000" in text


# ------------------------------------------------------------------------------
# Static runs
# ------------------------------------------------------------------------------

def record(codes, static):
    return "".join(f"static count={code} value={static[code]:.6f}\n" for code in codes)


def test_static_transfer_runs_again_for_a_code_beyond_the_ideal_paths(tmp_path, monkeypatch):
    static = linear()
    static[24] = static[28] + 0.001
    first = sorted({*PATH_A, 27, 28, *PATH_B, 200, 201})
    runs = [{"files": {"static_0.rec": record(first, static)}},
            {"files": {"static_1.rec": record([20], static)}},
            {"files": {"static_2.rec": record([22], static)}},
            {"files": {"static_3.rec": record([23], static)}}]
    fake = FakeRun(runs)
    monkeypatch.setattr(bench.spice, "run", fake)
    found, pads = bench.static_transfer("h.spice", "c.spice", VDD, tmp_path)
    assert [name for name, _ in fake.calls] == ["static_0", "static_1", "static_2", "static_3"]
    assert set(found) == {*first, 20, 22, 23}
    assert pads["A"] == pytest.approx((static[27] + static[28]) / 2)


def test_static_record_missing_a_code_fails(tmp_path, monkeypatch):
    first = sorted({*PATH_A, 27, 28, *PATH_B, 200, 201})
    monkeypatch.setattr(bench.spice, "run", FakeRun([{"files": {"static_0.rec": record(first[1:], linear())}}]))
    with pytest.raises(zq.ZqError):
        bench.static_transfer("h.spice", "c.spice", VDD, tmp_path)


def test_static_run_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", FakeRun([{}]))
    with pytest.raises(CalSettleError):
        bench.static_transfer("h.spice", "c.spice", VDD, tmp_path)


# ------------------------------------------------------------------------------
# Decisions from a record
# ------------------------------------------------------------------------------

READ = [0, 1, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0]     # decisions in the record


def synthetic(path, plan, read=READ, drop=None, equal_at=None):
    """A wrdata record on a 10 ps grid: cal_clk rising through VDD/2 20 ps
    after each even word edge, INN rising 1 mV a ns, INP 2 mV a ns and the
    DAC's output 3 mV a ns, and a
    latch that 40 ps after each rise takes the decision of the trial using
    that rise, or else the opposite of the last such decision."""
    time = np.arange(8700) * 10e-12
    planned = {decision.clock: read[index] ^ decision.swap for index, decision in enumerate(plan)}
    clock, latch, last = [(0.0, 0.0)], [(0.0, 0.0)], 0
    for edge in range(0, 88, 2):
        start = calsettle.bench_time(edge)
        clock += [(start + 10e-12, 0.0), (start + 30e-12, VDD), (start + 1.01e-9, VDD), (start + 1.03e-9, 0.0)]
        state = planned.get(edge, 1 - last)
        last = planned.get(edge, last)
        latch += [(start + 40e-12, latch[-1][1]), (start + 50e-12, state * VDD)]
    outp = np.interp(time, *zip(*latch))
    outn = VDD - outp
    if equal_at is not None:
        outn[np.abs(time - equal_at) < 200e-12] = outp[np.abs(time - equal_at) < 200e-12]
    columns = {"time": time, "v(ck)": np.interp(time, *zip(*clock)), "v(outp)": outp, "v(outn)": outn,
               "v(xcal.calref)": 0.3 + time * 3e6, "v(xcal.inp)": 0.2 + time * 2e6,
               "v(xcal.inn)": 0.1 + time * 1e6}
    names = [name for name in columns if name != drop]
    rows = [" ".join(names)] + [" ".join(f"{columns[name][row]:.10e}" for name in names)
                                for row in range(time.size)]
    path.write_text("\n".join(rows) + "\n")
    return path


def plan_a():
    plan, _ = calsettle.reading_plan("A", 4, linear(), calsettle.midpoint(linear(), 27), 4, 0)
    return plan


def test_decisions_and_errors_from_a_known_record(tmp_path):
    plan = plan_a()
    results = calsettle.measure(synthetic(tmp_path / "good.dat", plan), plan, linear(), VDD)
    assert [result.above for result in results] == READ
    for result in results:
        decision = result.decision
        sampled = calsettle.bench_time(decision.clock) + 20e-12
        assert result.sampled_s == pytest.approx(sampled, abs=0.1e-12)
        slope, base = (2e6, 0.2) if decision.swap else (1e6, 0.1)
        known = (base + slope * sampled - linear()[decision.code]) * 1e3
        assert result.input_error_mv == pytest.approx(known, abs=1e-4)
        known = (0.3 + 3e6 * sampled - linear()[decision.code]) * 1e3
        assert result.error_mv == pytest.approx(known, abs=1e-4)
    # trial 0 samples INN at 6.22 ns, code 128 sits at 431 mV
    assert results[0].input_error_mv == pytest.approx(106.22 - 431.0, abs=1e-3)
    assert results[0].error_mv == pytest.approx(318.66 - 431.0, abs=1e-3)
    # trial 8 samples INP at 46.22 ns
    assert results[8].input_error_mv == pytest.approx(292.44 - 431.0, abs=1e-3)


def test_known_record_read_a_word_late_or_early_gives_other_decisions(tmp_path):
    plan = plan_a()
    path = synthetic(tmp_path / "good.dat", plan)
    late = [dataclasses.replace(decision, capture=decision.capture + 1) for decision in plan]
    results = calsettle.measure(path, late, linear(), VDD)
    # a word late, a capture on an even edge sees the next rise
    changed = [index for index, result in enumerate(results) if result.above != READ[index]]
    assert changed == [index for index, decision in enumerate(plan) if decision.capture % 2 == 0]
    early = [dataclasses.replace(decision, capture=decision.capture - 1) for decision in plan]
    assert [result.above for result in calsettle.measure(path, early, linear(), VDD)] != READ


def test_known_record_sampled_at_the_wrong_rise_gives_other_errors(tmp_path):
    plan = plan_a()
    path = synthetic(tmp_path / "good.dat", plan)
    good = calsettle.measure(path, plan, linear(), VDD)
    earlier = [dataclasses.replace(decision, clock=decision.clock - 2) for decision in plan]
    moved = calsettle.measure(path, earlier, linear(), VDD)
    assert all(abs(a.error_mv - b.error_mv) > 1.9 for a, b in zip(good, moved))
    odd = [dataclasses.replace(decision, clock=decision.clock + 1) for decision in plan]
    with pytest.raises(CalSettleError):
        calsettle.measure(path, odd, linear(), VDD)


def test_outputs_not_complementary_fail(tmp_path):
    plan = plan_a()
    moment = calsettle.bench_time(plan[3].capture) - calsettle.READ_BEFORE_S
    path = synthetic(tmp_path / "equal.dat", plan, equal_at=moment)
    with pytest.raises(CalSettleError):
        calsettle.measure(path, plan, linear(), VDD)


def test_outputs_between_rails_fail():
    time = np.array([0.0, 1e-9])
    with pytest.raises(CalSettleError):
        calsettle.read_outputs(time, np.array([0.35, 0.35]), np.array([0.0, 0.0]), 0.5e-9, VDD)
    assert calsettle.read_outputs(time, np.array([0.7, 0.7]), np.array([0.0, 0.0]), 0.5e-9, VDD) == 1
    assert calsettle.read_outputs(time, np.array([0.0, 0.0]), np.array([0.7, 0.7]), 0.5e-9, VDD) == 0


def test_read_outside_the_record_fails():
    with pytest.raises(CalSettleError):
        calsettle.sample(np.array([0.0, 1e-9]), np.array([0.0, 0.7]), 2e-9)


def test_missing_column_fails(tmp_path):
    plan = plan_a()
    with pytest.raises(CalSettleError):
        calsettle.measure(synthetic(tmp_path / "short.dat", plan, drop="v(xcal.inn)"), plan, linear(), VDD)


def test_garbled_line_fails(tmp_path):
    plan = plan_a()
    path = synthetic(tmp_path / "garbled.dat", plan)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CalSettleError):
        calsettle.measure(path, plan, linear(), VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(CalSettleError):
        calsettle.measure(tmp_path / "none.dat", plan_a(), linear(), VDD)


# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------

def test_worst_by_magnitude_in_both_orders():
    assert calsettle.worst([0.3, -0.7]) == (1, -0.7)
    assert calsettle.worst([-0.7, 0.3]) == (0, -0.7)
    assert calsettle.worst([0.7, -0.3]) == (0, 0.7)
    assert calsettle.worst([-0.3, 0.7]) == (1, 0.7)
    with pytest.raises(CalSettleError):
        calsettle.worst([])


# ------------------------------------------------------------------------------
# CAL_SETTLE at reset
# ------------------------------------------------------------------------------

def test_settle_from_the_register_block():
    assert calsettle.settle_words((ROOT / "rtl" / "regs.sv").read_text()) == 4


def test_settle_parser():
    assert calsettle.settle_words("            cal_settle        <= 4'd6;\n") == 6
    assert calsettle.settle_words("cal_settle <= 4'd4;\nCAL_SETTLE: cal_settle <= pwdata[3:0];\n") == 4
    for text in ("rx_settle <= 4'd3;\n", "cal_settle <= pwdata[3:0];\n",
                 "cal_settle <= 4'd4;\ncal_settle <= 4'd5;\n", "cal_settle <= 4'd1;\n", ""):
        with pytest.raises(CalSettleError):
            calsettle.settle_words(text)


# ------------------------------------------------------------------------------
# Bench exits
# ------------------------------------------------------------------------------

def signoff_run(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)


def test_bench_fails_without_the_settle_line(tmp_path, monkeypatch, capsys):
    signoff_run(tmp_path, monkeypatch)
    registers = tmp_path / "regs.sv"
    registers.write_text("cal_settle <= pwdata[3:0];\n")
    monkeypatch.setattr(bench, "REGISTERS", registers)
    fake = FakeRun([])
    monkeypatch.setattr(bench.spice, "run", fake)
    assert bench.main() == 1
    assert "regs.sv" in capsys.readouterr().err
    assert fake.calls == []


def test_bench_fails_when_a_simulation_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch)
    monkeypatch.setattr(bench.spice, "run", FakeRun([{"fail": True}]))
    assert bench.main() == 1


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 2
