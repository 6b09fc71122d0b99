# ------------------------------------------------------------------------------
# test_lanedeck.py  lane stimuli: stream order and clock phases
# ------------------------------------------------------------------------------

from segboostdq import lanedeck, prbs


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


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise ValueError(f"{name} not found in {path}")


def test_rx_lane_call_matches_its_subcircuit():
    codes = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
             "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [143, 168, 199] * 4,
             "phase": [0, 127, 64, 1]}
    symbols, _ = lanedeck.sent_symbols()
    text, _ = lanedeck.deck("header.spice", "cells.spice", codes, 0.7, symbols, 1000.0, "lane.dat")
    call = text[text.index("\nxrx ") + 1:].split("\n\n")[0].replace("\n+", " ").split()
    ports = subckt_ports(lanedeck.ROOT / "spice" / "rx_lane.sp", "rx_lane")
    assert call[-1] == "rx_lane"
    assert len(call) - 2 == len(ports)
    phase_pins = [net for port, net in zip(ports, call[1:-1]) if port.startswith("D1_")]
    assert phase_pins == ["vdd_ip"] * 7
    assert [net for port, net in zip(ports, call[1:-1]) if port.startswith("D3_")] == ["vdd_ip"] + ["0"] * 6
