# ------------------------------------------------------------------------------
# test_model_characterize.py  parsers of the model's block runs
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from segboostdq.model import characterize as ch
from segboostdq.model import decks

VDD = 0.7


def test_fit_resistance_recovers_slope_and_sign():
    volts = np.linspace(0.14, 0.56, 7)
    ohms = 2400 * (1 + 0.08 * (volts - VDD / 2))
    r, slope = ch.fit_resistance(volts, ohms, VDD)
    assert r == pytest.approx(2400, rel=1e-9)
    assert slope == pytest.approx(0.08, rel=1e-9)
    r, slope = ch.fit_resistance(volts, 2400 * (1 - 0.08 * (volts - VDD / 2)), VDD)
    assert slope == pytest.approx(-0.08, rel=1e-9)
    with pytest.raises(ch.CharacterizationError):
        ch.fit_resistance(volts, -ohms, VDD)


def test_slice_laws_from_ammeter_currents():
    volts = np.linspace(0, VDD, 11)
    # 8 slices of 2400 ohm up and 2000 ohm down, 48 legs of 2400 ohm
    force = {"scale": volts, "i(vsu)": -8 * (VDD - volts) / 2400, "i(vsd)": 8 * volts / 2000,
             "i(vst)": -48 * (VDD - volts) / 2400}
    laws = ch.slice_laws(force, VDD)
    assert laws["r_pu"] == pytest.approx(2400)
    assert laws["r_pd"] == pytest.approx(2000)
    assert laws["r_term"] == pytest.approx(2400)
    # swapped ammeter signs must fail, not give negative ohms
    swapped = dict(force, **{"i(vsu)": -force["i(vsu)"]})
    with pytest.raises(ch.CharacterizationError):
        ch.slice_laws(swapped, VDD)


def test_current_laws_early_voltage():
    volts = np.linspace(0.02, 0.42, 21)
    current = 5e-3 * (1 + (volts - 0.245) / 1.5) * np.minimum(1.0, volts / 0.1)
    laws = ch.current_laws({"scale": volts, "i(vis63)": current}, 0.245)
    assert laws["v_early"] == pytest.approx(1.5, rel=0.02)
    assert 0.08 < laws["v_knee"] < 0.13


def test_step_response_of_a_first_order_step():
    time = np.arange(0, 2000e-12, 1e-12)
    start = 100e-12
    tau = 20e-12
    volts = 0.7 - 0.06 * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    step, missing = ch.step_response(time, volts, start, -0.06)
    per_ui = int(round(ch.UI_PS / ch.DT_PS))
    assert missing == pytest.approx(0.0, abs=1e-4)
    # one UI after the start the step has 1 - exp(-62.5/20) of its move
    assert step[per_ui] == pytest.approx(1 - np.exp(-62.5 / 20), abs=2e-3)
    assert step[-1] == pytest.approx(1.0, abs=1e-4)
    # a shift of the wrong sign must fail, not give a step to -1
    with pytest.raises(ch.CharacterizationError):
        ch.step_response(time, volts, start, +0.06)
    with pytest.raises(ch.CharacterizationError):
        ch.step_response(time[:500], volts[:500], start, -0.06)


def test_tail_ramps_the_missing_share():
    per_ui = int(round(ch.UI_PS / ch.DT_PS))
    raw = np.full(10 * per_ui, 0.9)
    step, missing = ch.with_tail(raw)
    assert missing == pytest.approx(0.1)
    assert step[-1] == pytest.approx(1.0)
    assert len(step) == len(raw) + ch.TAIL_UI * per_ui


def test_launch_delays_of_both_edges():
    time = np.arange(0, 1000e-12, 1e-12)
    launch = 550.0
    # MAIN low from 617 ps to 668 ps: fall 67 ps after Q0, rise 55.5 ps after Q1
    main = np.where((time * 1e12 > 617) & (time * 1e12 < 668), 0.0, VDD)
    _, fall, rise = ch.launch_time(time, main, VDD, launch)
    assert fall * 1e12 == pytest.approx(67.0, abs=1.0)
    assert rise * 1e12 == pytest.approx(668 - launch - 62.5, abs=1.0)
    with pytest.raises(ch.CharacterizationError):
        ch.launch_time(time, np.full_like(time, VDD), VDD, launch)


def test_settle_time_picks_the_last_excursion():
    time = np.arange(0, 30e-9, 10e-12)
    enable = 1e-9
    volts = np.where(time > enable, 0.5 * (1 - np.exp(-(time - enable) / 2e-9)), 0.0)
    settle = ch.settle_time_ns(time, volts, enable, 0.01)
    assert settle == pytest.approx(2 * np.log(100), rel=0.02)
    with pytest.raises(ch.CharacterizationError):
        ch.settle_time_ns(time, np.zeros_like(time), enable)


def reference_step(tau_ns, stop_ns=20.0, step_ns=1.0, start=0.44, final=0.31):
    time = np.arange(0, stop_ns * 1e-9, 5e-12)
    age = np.maximum(time - step_ns * 1e-9, 0.0)
    volts = final + (start - final) * np.exp(-age / (tau_ns * 1e-9))
    return time, volts, np.full_like(time, final), step_ns * 1e-9


def test_dac_settling_of_a_fast_step():
    # 130 mV down with 0.25 ns: within 0.5 mV after 0.25 ln(260) = 1.39 ns
    time, volts, held, step = reference_step(0.25)
    tau, settle = ch.dac_settling(time, volts, held, step, 0.5e-3)
    assert tau == pytest.approx(0.25, rel=0.01)
    assert settle == pytest.approx(0.25 * np.log(260), rel=0.01)
    slower, _ = ch.dac_settling(*reference_step(0.5), 0.5e-3)
    assert slower == pytest.approx(0.5, rel=0.01)


def test_dac_settling_of_a_step_slower_than_the_run():
    # 64 ns covers a quarter of the step in 19 ns; the rest is extrapolated
    time, volts, held, step = reference_step(64.0)
    tau, settle = ch.dac_settling(time, volts, held, step, 0.5e-3)
    assert tau == pytest.approx(64.0, rel=0.01)
    assert settle == pytest.approx(64.0 * np.log(260), rel=0.01)
    rising, _ = ch.dac_settling(*reference_step(64.0, start=0.31, final=0.44), 0.5e-3)
    assert rising == pytest.approx(64.0, rel=0.01)


def test_dac_settling_needs_a_step_that_moves():
    time, volts, held, step = reference_step(0.25)
    with pytest.raises(ch.CharacterizationError):
        ch.dac_settling(time, np.full_like(time, 0.31), held, step, 0.5e-3)
    with pytest.raises(ch.CharacterizationError):
        ch.dac_settling(*reference_step(500.0), 0.5e-3)
    with pytest.raises(ch.CharacterizationError):
        ch.dac_settling(time, volts[:-1], held, step, 0.5e-3)
    with pytest.raises(ch.CharacterizationError):
        ch.dac_settling(time, volts, held, 30e-9, 0.5e-3)


def test_slicer_offset_sign():
    period = 250e-12
    time = np.arange(0, 25 * period, 1e-12)
    ck = np.where((time % period) < period / 2, VDD, 0.0)
    inp = 0.44 + (time / time[-1] - 0.5) * 0.016
    ref = np.full_like(time, 0.44)
    for offset in (+3e-3, -3e-3):
        # the comparator decides on inp - ref + offset at each rising edge
        decision = np.zeros_like(time)
        edges = np.arange(0, time[-1], period)
        for edge in edges:
            value = np.interp(edge, time, inp) - 0.44 + offset
            decision[(time >= edge) & (time < edge + period)] = 1.0 if value > 0 else 0.0
        data = {"time": time, "v(ck)": ck, "v(outp)": decision * VDD, "v(outn)": (1 - decision) * VDD,
                "v(inp)": inp, "v(ref)": ref}
        measured, _ = ch.slicer_offset_mv(data, VDD)
        assert measured == pytest.approx(offset * 1e3, abs=0.5)

        # decisions against the quiet reference give the same offset while
        # the reference reads 2 mV higher at every edge
        kicked = dict(data, **{"v(ref)": np.where(time > period / 4, 0.442, 0.44)})
        measured, _ = ch.slicer_offset_mv(kicked, VDD)
        assert measured == pytest.approx(offset * 1e3, abs=0.5)


def test_strobe_delays_unwrap_about_phase_zero():
    time = np.arange(0, 2000e-12, 0.5e-12)
    reference = 1050.0
    data = {"time": time}
    wanted = [10.0, 248.0, 12.0, 5.0]
    for q, delay in enumerate(wanted):
        edge = reference + q * 62.5 + delay
        data[f"v(ph{q})"] = np.where(((time * 1e12 - edge) % 250) < 125, VDD, 0.0)
    delays = ch.strobe_delays(data, VDD, reference)
    assert delays == pytest.approx([10.0, -2.0, 12.0, 5.0], abs=1.0)


def test_header_temperature_and_missing_line():
    header = "* c\n.temp 25\n.param vdd=0.7\n"
    assert ".temp 100" in decks.header_at(header, 100)
    with pytest.raises(decks.DeckError):
        decks.header_at("* no temperature\n", 0)


def test_cell_ports_and_code_nets(tmp_path):
    cell = tmp_path / "cm_boost.sp"
    cell.write_text(".subckt cm_boost VDD VDDQ VSS M L EN VBN VBP\n+ B0_0 B0_1 B0_2 B0_3 B0_4 B0_5 B0_6"
                    " B1_0 B1_1 B1_2 B1_3 B1_4 B1_5 B1_6 B2_0 B2_1 B2_2 B2_3 B2_4 B2_5 B2_6 PAD\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{cell}"\n')
    ports = decks.cell_ports(netlist)
    assert ports["cm_boost"][-1] == "PAD" and len(ports["cm_boost"]) == 30
    nets = decks.boost_nets(ports["cm_boost"], [-5, 0, 3], "H", "L")
    assert [nets[f"B0_{b}"] for b in range(7)] == ["H", "L", "H", "L", "L", "L", "L"]
    assert nets["B2_6"] == "H" and nets["B2_0"] == "H" and nets["B2_1"] == "H"
    old = decks.boost_nets([f"C{k}_{b}" for k in range(4) for b in range(7)], [-7, -9, -9], "H", "L")
    # level 0 carries all three branches: -25
    assert [old[f"C0_{b}"] for b in range(7)] == ["H", "L", "L", "H", "H", "L", "L"]
    with pytest.raises(decks.DeckError):
        decks.instance("x", "cm_boost", ports["cm_boost"], {"VDD": "a"})


def test_phase_codes_map_to_seven_bits():
    cell, model = decks.phase_codes_for(6)
    assert cell[0] == 0 and cell[-1] == 63 and model[-1] == 127
    cell, model = decks.phase_codes_for(7)
    assert cell == model and model[-1] == 127


def test_unwrap_about_the_cold_delays():
    assert ch.unwrap_about([5.1, 4.6, 249.0, 140.0], [249.4, 249.7, 249.2, 10.0]) == pytest.approx(
        [255.1, 254.6, 249.0, 140.0 - 250.0])


def test_branch_map_decodes_the_thermometer_and_a_swap():
    table = [0.64, 1.28, 2.56, 5.04]
    lsb = 0.08e-3
    thermometer = [56 * lsb, 48 * lsb, 32 * lsb, 0.0]
    assert ch.branch_map(thermometer, table) == [[True, True, True], [False, True, True],
                                                 [False, False, True], [False, False, False]]
    swapped = [56 * lsb, 32 * lsb, 48 * lsb, 0.0]
    assert ch.branch_map(swapped, table)[1] == [False, False, True]
    assert ch.branch_map(swapped, table)[2] == [False, True, True]
    with pytest.raises(ch.CharacterizationError):
        ch.branch_map([44 * lsb, 48 * lsb, 32 * lsb, 0.0], table)
    with pytest.raises(ch.CharacterizationError):
        ch.branch_map([-56 * lsb, 48 * lsb, 32 * lsb, 0.0], table)


def test_current_deck_steps_one_instance(tmp_path):
    boost = ("VDD VDDQ VSS M L EN VBN VBP " + " ".join(f"B{k}_{b}" for k in range(3) for b in range(7))
             + " PAD")
    ports = {"cm_boost": boost.split(), "cm_bias": "VDD VSS IREF EN VBN VBP".split()}
    text = decks.current_deck(tmp_path / "h.spice", tmp_path / "n.spice", ports, 0.7)
    assert len([line for line in text.splitlines() if line.startswith("xbs ")]) == 1
    assert "cm_boost" not in text.replace("xbs ", "").split("xbs")[0].split(".control")[1]
    assert text.count("\nop\n") == 4 + 1 + len(decks.CURRENT_CODES)
    control = text.split(".control")[1].splitlines()

    def settings_before(echo):
        at = control.index(echo) - 1
        assert control[at] == "op"
        found = {}
        while control[at - 1].startswith("alter "):
            at -= 1
            found.setdefault(control[at].split()[1], float(control[at].split()[-1]))
        return found

    # code 8 on branch 0 sinks: magnitude bit 3 only, sign bit low, at 0.245 V
    setting = settings_before("echo i_s8 = $&i(vis)")
    assert [setting[f"vc_B0_{b}"] for b in range(7)] == [0, 0, 0, 0.7, 0, 0, 0]
    assert setting["vsink"] == pytest.approx(0.245) and setting["vsym_m"] == 0
    # full-scale push: sign bit high, pad 0.245 V below VDD
    setting = settings_before("echo i_p63 = $&i(vis)")
    assert [setting[f"vc_B0_{b}"] for b in range(7)] == [0.7] * 7
    assert setting["vsink"] == pytest.approx(0.455)
    # the map's symbol 2 drives M high and L low
    setting = settings_before("echo i_map2 = $&i(vis)")
    assert (setting["vsym_m"], setting["vsym_l"]) == (0.7, 0)
    assert [setting[f"vc_B2_{b}"] for b in range(7)] == [0, 0, 0, 0, 0, 0.7, 0]


def test_current_deck_without_shape_keeps_the_code_table_alone(tmp_path):
    boost = ("VDD VDDQ VSS M L EN VBN VBP " + " ".join(f"B{k}_{b}" for k in range(3) for b in range(7))
             + " PAD")
    ports = {"cm_boost": boost.split(), "cm_bias": "VDD VSS IREF EN VBN VBP".split()}
    full = decks.current_deck(tmp_path / "h.spice", tmp_path / "n.spice", ports, 0.7)
    text = decks.current_deck(tmp_path / "h.spice", tmp_path / "n.spice", ports, 0.7, shape=False)
    assert text.count("\nop\n") == 1 + len(decks.CURRENT_CODES)
    assert "i_map" not in text and "dc Vsink" not in text and "sink.dat" not in text
    for code in decks.CURRENT_CODES:
        assert f"echo i_s{code} = $&i(vis)" in text
    # the settings of the points kept are those of the full deck
    kept = [line for line in text.split(".control")[1].splitlines() if line.startswith(("alter", "echo i_"))]
    assert kept == [line for line in full.split(".control")[1].splitlines()
                    if line.startswith(("alter", "echo i_"))][-len(kept):]
    assert "echo current_done" in text


def test_phase_deck_runs_the_top_code_first_and_stops_the_rest_after_it(tmp_path):
    ports = {"phase_dly": ["VDD", "VSS", "A", "Y"] + [f"T{b}" for b in range(7)],
             "strongarm": "VDD VSS CK INP INN OUTP OUTN".split()}
    text, codes = decks.phase_deck(tmp_path / "h.spice", tmp_path / "n.spice", ports, 0.7)
    assert codes == [0, 32, 64, 96, 127]
    control = text.split(".control")[1].splitlines()
    runs = [line for line in control if line.startswith("tran ")]
    assert runs == ["tran 1p 0.9n"] + ["tran 1p $stop_codes"] * 4
    # the stop is set from the top code's delay before any other code runs
    assert control.index('set stop_codes = "$&stop_top"') < control.index("tran 1p $stop_codes")
    assert control.index("let stop_top = 0.35n + d127") > control.index("echo delay127 = $&d127")
    # every code measured and printed once
    for code in codes:
        assert control.count(f"echo delay{code} = $&d{code}") == 1


def test_fext_deck_is_the_channel_alone_over_its_window(tmp_path):
    stop = decks.PULSE_START_PS + ch.PULSE_WINDOW_PS + 20
    text, probes, info = decks.fext_deck(tmp_path / "h.spice", tmp_path / "n.spice", 0.7, stop, "fext.dat")
    assert probes == ["v(farc)"] and info == {"step_v": 0.14, "start_ps": decks.PULSE_START_PS}
    instances = [line.split()[0] for line in text.splitlines() if line[:1].lower() in ("x", "n")]
    assert instances == ["xchc"]
    assert "tran 1p 1580.5p 0 1p" in text
    # the aggressor falls by two steps of 0.14 V for one UI, then returns
    source = next(line for line in text.splitlines() if line.startswith("Vaggc"))
    assert "0.4200" in source and source.count("0.7000") == 3


def test_a_deck_that_fails_under_klu_runs_again_with_the_default_solver(tmp_path, monkeypatch):
    from segboostdq import spice
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = ch.Corner(header, netlist, tmp_path, 0.7, 25.0)
    decks_run = []

    def fake_run(text, folder, name, marker, timeout_s=1800):
        decks_run.append(text)
        (pathlib.Path(folder) / name).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(folder) / f"{name}.log").write_text("log\n")
        if decks.SOLVER in text.splitlines() or text.startswith("broken"):
            raise spice.SpiceError("operating point failed")
        return "done\n"

    monkeypatch.setattr(ch, "run_deck", fake_run)
    deck = "\n".join(["title", decks.SOLVER, ".end"])
    assert corner.run("slices_25", deck, "done") == "done\n"
    assert corner.fallbacks == ["slices_25"]
    assert decks_run[1].splitlines() == ["title", decks.FALLBACK, ".end"]
    assert (tmp_path / "slices_25" / "slices_25_klu.log").exists()

    # a deck that fails with both solvers, or without KLU to begin with, fails
    for name, solver in (("dac_25", decks.SOLVER), ("bias", decks.FALLBACK)):
        with pytest.raises(spice.SpiceError):
            corner.run(name, "\n".join(["broken", solver, ".end"]), "done")
    assert corner.fallbacks == ["slices_25"]
    assert len(decks_run) == 2 + 2 + 1


def _slot_waves(delays_ps, rise_extra_ps=0.0):
    """Bench-like clocks and a MAIN bus whose slot q edges leave delays_ps[q]
    after the slot's Q edge, rising ones rise_extra_ps later still."""
    bits = decks.slot_bits()
    first = 300.0
    time = np.arange(0.0, first + len(bits) // 4 * 250.0 + 300.0, 0.25) * 1e-12
    clocks = []
    for q in range(4):
        # each Q rises 12 ps after its bench edge, 30 ps ramps
        phase = ((time * 1e12 - 12.0 - q * 62.5 - first) % 250.0)
        clocks.append(VDD * np.clip(np.minimum(phase, 125.0 - phase + 30.0) / 30.0, 0.0, 1.0))
    level = np.full(len(time), VDD * bits[0])
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        q, frame = n % 4, n // 4
        cross = first + (frame - 1) * 250.0 + q * 62.5 + 12.0 + 15.0 + delays_ps[q] + rise_extra_ps * bits[n]
        ramp = np.clip((time * 1e12 - cross) / 10.0 + 0.5, 0.0, 1.0)
        level = np.where(time * 1e12 >= cross - 5.0, VDD * (bits[n - 1] + (bits[n] - bits[n - 1]) * ramp), level)
    return time, clocks, level, bits, first


def test_slot_delays_find_each_slot_against_its_clock():
    time, clocks, bus, bits, first = _slot_waves([40.0, 43.0, 41.0, 46.0])
    delays, counts = ch.slot_delays(time, clocks, bus, bits, VDD, first)
    assert delays == pytest.approx([40.0, 43.0, 41.0, 46.0], abs=0.05)
    assert sum(counts) == sum(1 for n in range(8, len(bits)) if bits[n] != bits[n - 1])
    assert min(counts) >= 6


def test_slot_delays_weigh_rise_and_fall_alike():
    # rising edges 6 ps later: every slot moves by 3 ps whatever its mix
    time, clocks, bus, bits, first = _slot_waves([40.0, 40.0, 40.0, 40.0], rise_extra_ps=6.0)
    delays, _ = ch.slot_delays(time, clocks, bus, bits, VDD, first)
    assert delays == pytest.approx([43.0] * 4, abs=0.05)


def test_slot_delays_fail_on_a_missing_or_late_bus():
    time, clocks, bus, bits, first = _slot_waves([40.0, 43.0, 41.0, 46.0])
    with pytest.raises(ch.CharacterizationError):
        ch.slot_delays(time, clocks, np.zeros(len(time)), bits, VDD, first)
    late = np.concatenate([np.full(600, bus[0]), bus[:-600]])
    with pytest.raises(ch.CharacterizationError):
        ch.slot_delays(time, clocks, late, bits, VDD, first)


def test_slot_deck_steps_every_stream_on_its_frames(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt clkbuf VDD VSS A Y\n.ends\n.subckt predrv VDD VSS A Y\n.ends\n"
                       ".subckt qmux VDD VSS Q0 Q1 Q2 Q3 TAPEN D0 D1 D2 D3 MAIN POST\n.ends\n")
    text, probes, info = decks.slot_deck("h.spice", netlist, decks.cell_ports(netlist), VDD, "slots.dat")
    bits = decks.slot_bits()
    assert info["frames"] * 4 == len(bits)
    for q in range(4):
        line = next(line for line in text.splitlines() if line.startswith(f"Vd{q}src"))
        changes = sum(1 for f in range(1, info["frames"]) if bits[4 * f + q] != bits[4 * (f - 1) + q])
        # two points a change, one at t = 0
        assert line.count("p ") == 1 + 2 * (info["frames"] - 1)
        assert changes > 0
    assert "v(mm)" in probes and "TAPEN" not in text.split("xqmux")[1].split("\n")[0]
