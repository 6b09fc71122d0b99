# ------------------------------------------------------------------------------
# test_lanedeck.py  lane stimuli, record length and figures
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from segboostdq import lanedeck, prbs, spice

CELLS = pathlib.Path(__file__).parent / "cases" / "slice_cells.spice"


def test_streams_serve_frames_in_order():
    symbols = [(3 * n + n // 7) % 4 for n in range(64)]
    m_plane, l_plane = prbs.planes(symbols)
    streams = lanedeck.stream_bits(symbols, 6)
    assert streams["TXM0"][0] == m_plane[4]
    assert streams["TXM1"][0] == m_plane[8]
    assert streams["TXL3"][1] == l_plane[17]
    assert streams["TXM6"][2] == m_plane[23]
    assert streams["TXL7"][2] == l_plane[27]


def test_streams_past_the_pattern_are_low():
    streams = lanedeck.stream_bits([3] * 10, 4)
    assert streams["TXM0"][3] == 0


def test_clock_low_at_start_rises_first():
    line = lanedeck.clock("Vq", "q", 50.0, 250.0)
    assert line.startswith("Vq q 0 pulse(0 {vdd} 50.000p")


def test_clock_high_at_start_falls_first():
    line = lanedeck.clock("Vq", "q", 175.0 + 250.0, 250.0)
    assert line.startswith("Vq q 0 pulse({vdd} 0 50.000p")


def test_sent_pattern_counts_one_prbs7_period():
    symbols, period = lanedeck.sent_symbols()
    counted = symbols[lanedeck.LEAD_SYMBOLS:lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS]
    assert sorted(counted) == sorted(period)
    assert len(prbs.bits_from_symbols(counted)) == 254


# ------------------------------------------------------------------------------
# Figures of a synthetic lane record
# ------------------------------------------------------------------------------

UI = lanedeck.UI_PS * 1e-12
VDD = 0.7
LEVELS = [0.45, 0.50, 0.56, 0.60]
LATE_UI = 3.75              # far pad behind the first counted symbol out
WRONG_SYMBOL = 50           # counted symbol taken one level off
BUBBLE_SYMBOL = -20         # a symbol of the lead-in decoded as 0 1 0


def synthetic_record():
    """A far pad of trapezoids (rise 0.25 UI), four slicer clocks centred in
    the symbols, slicer outputs that follow the symbols with one wrong
    level and one bubble, and 1 mA from VDD and 2 mA from VDDQ.
    """
    symbols, _ = lanedeck.sent_symbols()
    stop = lanedeck.stop_time_ps() * 1e-12
    time = np.arange(int(round(stop * 1e12)) + 1) * 1e-12
    t0 = (lanedeck.FIRST_FRAME_PS * 1e-12
          + (lanedeck.LEAD_SYMBOLS - lanedeck.EARLY_SYMBOLS + LATE_UI) * UI)

    # far pad
    points, volts = [0.0], [LEVELS[symbols[0]]]
    for index, symbol in enumerate(symbols):
        start = t0 + (index - lanedeck.LEAD_SYMBOLS) * UI
        points += [start, start + 0.25 * UI]
        volts += [volts[-1], LEVELS[symbol]]
    data = {"time": time, "v(rxpad)": np.interp(time, points, volts)}

    # clocks and slicers: counted symbol j is sampled at t0 + (j + 0.5) UI
    first = int(np.ceil((50e-12 - t0) / UI - 0.5))
    edge_times = {q: [] for q in range(4)}
    for j in range(first, lanedeck.COUNTED_SYMBOLS + lanedeck.TAIL_SYMBOLS):
        edge_times[j % 4].append((t0 + (j + 0.5) * UI, j))
    for q in range(4):
        clock_points, clock_volts = [0.0], [0.0]
        outputs = [([0.0], [0.0]) for _ in range(3)]
        for edge, j in edge_times[q]:
            clock_points += [edge - 5e-12, edge + 5e-12, edge + 2 * UI - 5e-12, edge + 2 * UI + 5e-12]
            clock_volts += [0.0, VDD, VDD, 0.0]
            index = lanedeck.LEAD_SYMBOLS + j
            symbol = symbols[index] if index < len(symbols) else 0
            if j == WRONG_SYMBOL:
                symbol = symbol + 1 if symbol < 3 else symbol - 1
            bits = [int(symbol > k) for k in range(3)]
            if j == BUBBLE_SYMBOL:
                bits = [0, 1, 0]
            for k in range(3):
                outputs[k][0].extend([edge + 30e-12, edge + 35e-12])
                outputs[k][1].extend([outputs[k][1][-1], VDD * bits[k]])
        data[f"v(cks{q})"] = np.interp(time, clock_points, clock_volts)
        for k in range(3):
            data[f"v(s{3 * q + k})"] = np.interp(time, *outputs[k])
    data["i(Vvdd)"] = np.full(time.size, -1e-3)
    data["i(Vvddq)"] = np.full(time.size, -2e-3)
    return data, symbols, t0, first


# The flat tops (steps 16 to 63 of each symbol) stay in the search window
# for offsets of -47 to +63 steps, whose middle is +8; the corners of the
# trapezoids fall between time points, which moves the ends by one step.
def test_measure_of_synthetic_record():
    data, symbols, t0, first = synthetic_record()
    eyes, result, bubbles, pj, t0_found = lanedeck.measure(data, symbols, VDD)

    assert eyes["heights"] == pytest.approx([0.05, 0.06, 0.04], abs=1e-9)
    assert eyes["min_height_eye"] == 2
    assert abs(t0_found - (t0 + 8 * UI / 64)) <= 1.5 * UI / 64
    assert result["bits_compared"] == 254
    assert result["bit_errors"] == 1
    assert result["symbol_errors"] == 1
    assert result["offset"] == -first - lanedeck.LEAD_SYMBOLS
    assert bubbles == 1

    # 2.1 mW over 127 UI for 254 bits
    assert pj == pytest.approx(2.1e-3 * UI / 2 * 1e12, rel=1e-6)


def test_measure_without_decisions_fails():
    data, symbols, _, _ = synthetic_record()
    for q in range(4):
        data[f"v(cks{q})"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        lanedeck.measure(data, symbols, VDD)


def test_measure_of_a_record_cut_short_fails():
    data, symbols, _, _ = synthetic_record()
    keep = data["time"] < 5e-9
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(ValueError):
        lanedeck.measure(short, symbols, VDD)


# ------------------------------------------------------------------------------
# Record length and neighbours
# ------------------------------------------------------------------------------

def test_record_covers_the_eye_search_and_the_last_decision():
    symbols, _ = lanedeck.sent_symbols()
    stop = lanedeck.stop_time_ps() * 1e-12
    _, t_last = lanedeck.eye_window()
    assert t_last + lanedeck.COUNTED_SYMBOLS * UI < stop
    last_counted_out = (lanedeck.FIRST_FRAME_PS * 1e-12
                        + (lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS - 1
                           - lanedeck.EARLY_SYMBOLS) * UI)

    # 4.5 UI to the far pad, one UI to the sampling edge, then the latch read
    needed = (4.5 + 1.0) * UI + lanedeck.DECISION_DELAY * 4 * UI
    assert stop - last_counted_out >= needed
    assert stop - last_counted_out < needed + 2 * UI


def test_eye_search_holds_the_far_pad_at_every_corner():
    t_first, t_last = lanedeck.eye_window()
    first_counted_out = (lanedeck.FIRST_FRAME_PS
                         + (lanedeck.LEAD_SYMBOLS - lanedeck.EARLY_SYMBOLS) * lanedeck.UI_PS) * 1e-12
    for delay_ui in (4.0, 4.5):
        assert t_first + UI < first_counted_out + delay_ui * UI < t_last - UI


def test_lead_in_is_whole_ser2_captures():
    # a counted symbol keeps its 4:1 slot, 2:1 half and strobe phase
    assert lanedeck.LEAD_SYMBOLS % 8 == 0
    assert lanedeck.LEAD_SYMBOLS - lanedeck.EARLY_SYMBOLS >= 16


def test_neighbours_are_prbs7_rotations():
    period = prbs.symbols_from_bits(prbs.prbs7(254))
    for shift in lanedeck.AGGRESSOR_SHIFTS:
        neighbour = lanedeck.aggressor_symbols(lanedeck.LEAD_SYMBOLS + 127, shift)
        counted = neighbour[lanedeck.LEAD_SYMBOLS:]
        assert counted == [period[(n + shift) % 127] for n in range(127)]
    assert lanedeck.aggressor_symbols(3, 42) != lanedeck.aggressor_symbols(3, 85)



def test_neighbours_cross_their_tx_ends_with_the_victim_symbol_of_their_index():
    symbols = lanedeck.aggressor_symbols(60, 42)
    tx = 103.5
    edges = lanedeck.aggressor_edges_ps(60, tx)
    for index in (lanedeck.EARLY_SYMBOLS, 30, 59):
        victim_pad = lanedeck.FIRST_FRAME_PS + (index - lanedeck.EARLY_SYMBOLS) * lanedeck.UI_PS + tx
        assert edges[index] + lanedeck.AGGRESSOR_PAD_PS == pytest.approx(victim_pad)
    # a slower corner launches its neighbours later by its own delay
    assert lanedeck.aggressor_edges_ps(60, tx + 20.0)[30] - edges[30] == pytest.approx(20.0)

    points = lanedeck.aggressor_points(symbols, 0.7, 0.42, tx)
    times = [t for t, _ in points]
    assert times == sorted(times) and times[0] == 0.0
    source = {0: "-0.1400", 1: "0.1400", 2: "0.4200", 3: "0.7000"}
    # held at the symbol ahead of the first that leaves, then one edge a symbol
    assert points[0][1] == source[symbols[lanedeck.EARLY_SYMBOLS - 1]]
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert middles == pytest.approx(edges[lanedeck.EARLY_SYMBOLS:])
    assert [b[1] for b in points[2::2]] == [source[s] for s in symbols[lanedeck.EARLY_SYMBOLS:]]



def test_neighbour_pad_delay_is_about_its_source_rc():
    # 50 ohm in parallel with the line's 48.8 ohm, into the 200 fF pad
    rc_ps = 50.0 * 48.8 / (50.0 + 48.8) * lanedeck.PAD_FF * 1e-3
    assert lanedeck.AGGRESSOR_PAD_PS == pytest.approx(rc_ps, rel=0.15)

@pytest.mark.parametrize("tx", [0.0, -5.0, 300.0])
def test_neighbours_refuse_a_tx_delay_outside_four_ui(tx):
    with pytest.raises(ValueError):
        lanedeck.aggressor_edges_ps(60, tx)


def test_deck_without_the_tx_delay_fails():
    symbols, _ = lanedeck.sent_symbols()
    with pytest.raises(ValueError):
        lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat")

def test_strobe_starts_from_its_mean_level():
    points = lanedeck.strobe_points(300.0, 250.0, 0.7, 0.35, 1000.0)
    assert points[0] == (0.0, "0.5250")
    assert points[1] == (lanedeck.EDGE_PS, "0.3500")
    rising = [time for (time, level), (_, before) in zip(points[1:], points) if level == "0.7000"
              and before == "0.3500"]
    assert rising[:3] == [50.0 + lanedeck.EDGE_PS, 300.0 + lanedeck.EDGE_PS, 550.0 + lanedeck.EDGE_PS]
def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise ValueError(f"{name} not found in {path}")


def test_rx_lane_call_matches_its_subcircuit():
    codes = CODES
    symbols, _ = lanedeck.sent_symbols()
    text, _ = lanedeck.deck("header.spice", CELLS, codes, 0.7, symbols, 1000.0, "lane.dat", tx_delay_ps=100.0)
    call = text[text.index("\nxrx ") + 1:].split("\n\n")[0].replace("\n+", " ").split()
    ports = subckt_ports(lanedeck.ROOT / "spice" / "rx_lane.sp", "rx_lane")
    assert call[-1] == "rx_lane"
    assert len(call) - 2 == len(ports)
    phase_pins = [net for port, net in zip(ports, call[1:-1]) if port.startswith("D1_")]
    assert phase_pins == ["vdd_ip"] * 7
    assert [net for port, net in zip(ports, call[1:-1]) if port.startswith("D3_")] == ["vdd_ip"] + ["0"] * 6


# ------------------------------------------------------------------------------
# Operating point handed from the default solver to KLU
# ------------------------------------------------------------------------------

CODES = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
         "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [143, 168, 199] * 4,
         "phase": [0, 127, 64, 1]}


def test_nodesets_from_written_node_voltages():
    text = ("* Intermediate Transient Solution\n* Circuit: segboostdq lane\n"
            ".ic v(vdd_ip) = 0.665\n.ic v(xrx.vref1) = 4.9e-01\n\n.ic v(txpad) = -1.25e-03\n")
    assert spice.nodesets(text) == (".nodeset v(vdd_ip)=0.665\n.nodeset v(xrx.vref1)=4.9e-01\n"
                                       ".nodeset v(txpad)=-1.25e-03\n")


@pytest.mark.parametrize("text", [
    "",
    "* only comments\n",
    ".ic v(txpad) = 0.3\n.ic v(rxpad) 0.4\n",
    ".ic v(txpad) = nan\n",
    ".ic v(txpad) = 0.3x\n",
    ".ic i(vvdd) = 0.3\n",
])
def test_nodesets_of_a_garbled_node_file_fail(text):
    with pytest.raises(ValueError):
        spice.nodesets(text)


def test_operating_point_deck_writes_nodes_and_runs_no_transient():
    symbols, _ = lanedeck.sent_symbols()
    text, _ = lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat", "",
                            node_file="lane_op.ic", tx_delay_ps=100.0)
    control = text[text.index(".control"):]
    assert control.split("\n")[1:4] == ["op", "wrnodev lane_op.ic", "echo lane_op_done"]
    assert "tran " not in control
    assert ".option rshunt=1e9\n" in text


def test_nodeset_deck_reads_the_nodes_ahead_of_the_klu_transient():
    symbols, _ = lanedeck.sent_symbols()
    text, _ = lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat", "klu",
                            nodeset_file="lane_nodeset.sp", tx_delay_ps=100.0)
    assert ".option rshunt=1e9 klu\n" in text
    assert text.index(".include lane_nodeset.sp") < text.index(".control") < text.index("tran 1p")
    plain, _ = lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat", tx_delay_ps=100.0)
    assert "nodeset" not in plain


# ------------------------------------------------------------------------------
# Time points from the rusage lines of a log
# ------------------------------------------------------------------------------

RUSAGE = ("Transient iterations = 34592\nTransient timepoints = 10736\n"
          "Accepted timepoints = 10736\nRejected timepoints = 0\n")


def test_time_points_of_a_log():
    assert lanedeck.time_points("No. of Data Rows : 10736\n" + RUSAGE) == 10736
    assert lanedeck.time_points(RUSAGE.replace("10736\nRej", "3676\nRej")) == 3676


def test_log_without_time_points_fails():
    with pytest.raises(ValueError):
        lanedeck.time_points("Transient timepoints = 10736\nRejected timepoints = 0\n")


def test_garbled_or_repeated_time_points_fail():
    with pytest.raises(ValueError):
        lanedeck.time_points(RUSAGE.replace("Accepted timepoints = 10736", "Accepted timepoints = 1.07e4"))
    with pytest.raises(ValueError):
        lanedeck.time_points(RUSAGE + RUSAGE)
