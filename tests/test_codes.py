# ------------------------------------------------------------------------------
# test_codes.py  code sets and their static nets
# ------------------------------------------------------------------------------

import pytest

from segboostdq import codes


def good():
    return {"count_pu": 47, "count_pd": 46, "post_count": 12, "term_count": 47, "tapen": 1,
            "cm_c": [-25, -18, -9, 3], "cm_p": [6, 4, 2, 0],
            "vref": [120, 150, 190] * 4, "phase": [30, 31, 32, 33]}


def test_split_keeps_planes_two_to_one():
    split = codes.slice_split(48, 12)
    assert split == {"main_m": 24, "main_l": 12, "post_m": 8, "post_l": 4}
    assert sum(codes.slice_split(47, 12).values()) == 47


def test_enables_fill_each_group_from_its_bottom():
    enables = codes.slice_enables(48, 12)
    assert enables[:24] == [1] * 24 and enables[24:32] == [0] * 8
    assert enables[32:44] == [1] * 12 and enables[44:48] == [0] * 4
    assert enables[48:56] == [1] * 8 and enables[56:58] == [0] * 2
    assert enables[58:62] == [1] * 4 and enables[62] == 0


def test_zero_count_enables_nothing():
    assert codes.slice_enables(0, 12) == [0] * 63


def test_count_beyond_a_group_is_refused():
    with pytest.raises(codes.CodeError):
        codes.slice_split(63, 0)


def test_signed_bits_put_sign_on_bit_six():
    assert codes.signed_bits(-25) == [1, 0, 0, 1, 1, 0, 0]
    assert codes.signed_bits(5) == [1, 0, 1, 0, 0, 0, 1]
    assert codes.signed_bits(0) == [0] * 7


def test_tx_nets_follow_the_codes():
    nets = codes.tx_nets(good(), "hi", "lo")
    # B0 = C0 - C1 = -7: sink of 7 LSB
    assert [nets[f"B0_{b}"] for b in range(7)] == ["hi", "hi", "hi", "lo", "lo", "lo", "lo"]
    # B2 = C2 = -9, B1 = C1 - C2 = -9
    assert [nets[f"B2_{b}"] for b in range(7)] == ["hi", "lo", "lo", "hi", "lo", "lo", "lo"]
    assert [nets[f"B1_{b}"] for b in range(7)] == ["hi", "lo", "lo", "hi", "lo", "lo", "lo"]
    assert all(nets[f"PB{k}_6"] == "lo" for k in range(3))
    assert nets["ENPD43"] == "lo" and nets["ENPU43"] == "hi"
    assert nets["TAPEN"] == "hi" and nets["CMENP"] == "hi"
    assert not any(name.startswith(("C0_", "P0_")) for name in nets)


def test_branch_codes_sum_to_each_level():
    levels = [-25, -18, -9, 0]
    branches = codes.branch_codes(levels)
    assert branches == [-7, -9, -9]
    for symbol in range(3):
        assert sum(branches[symbol:]) == levels[symbol]


def test_branch_codes_keep_the_sign_of_each_difference():
    assert codes.branch_codes([-10, -20, 5, 0]) == [10, -25, 5]
    assert codes.branch_codes([5, -20, -10, 0]) == [25, -10, -10]


def test_branch_code_beyond_six_bits_is_refused():
    with pytest.raises(codes.CodeError):
        codes.branch_codes([-63, 10, 0, 0])
    with pytest.raises(codes.CodeError):
        codes.branch_codes([0, 0, 0])
    with pytest.raises(codes.CodeError):
        codes.check(dict(good(), cm_c=[-60, 10, 0, 0]))


def test_port_levels_hold_each_branch_as_the_ports_do():
    # in range: unchanged
    assert codes.port_levels([-25, -18, -9, 0]) == [-25, -18, -9, 0]
    # B1 = 126 and B0 = -7 become 63 and -7
    assert codes.port_levels([56, 63, -63, 0]) == [-7, 0, -63, 0]
    # B0 = -126 and B1 = 126 in the other order
    assert codes.port_levels([-63, 63, -63, 0]) == [-63, 0, -63, 0]
    assert codes.branch_codes(codes.port_levels([-63, 63, -63, 0])) == [-63, 63, -63]
    with pytest.raises(codes.CodeError):
        codes.port_levels([56, 63, -63])


def test_post_branches_never_push():
    # post sinks 6, 4, 2, 0 give sink branches of 2 each
    assert codes.post_branch_codes([-6, -4, -2, 0]) == [-2, -2, -2]
    # a post sink that grows with the level would push: held at zero
    assert codes.post_branch_codes([-2, -4, -6, 0]) == [0, 0, -6]
    nets = codes.tx_nets(dict(good(), cm_p=[2, 4, 6, 0]), "hi", "lo")
    assert [nets[f"PB0_{b}"] for b in range(7)] == ["lo"] * 7
    assert [nets[f"PB2_{b}"] for b in range(7)] == ["lo", "hi", "hi", "lo", "lo", "lo", "lo"]


def test_tapen_low_turns_the_post_stage_off():
    nets = codes.tx_nets(dict(good(), tapen=0), "hi", "lo")
    assert nets["TAPEN"] == "lo" and nets["CMENP"] == "lo" and nets["CMENM"] == "hi"


def test_rx_nets_are_binary_lsb_first():
    nets = codes.rx_nets(good(), "hi", "lo")
    assert [nets[f"TN{b}"] for b in range(6)] == ["hi", "hi", "hi", "hi", "lo", "hi"]
    assert [nets[f"R1_{b}"] for b in range(8)] == ["lo", "hi", "hi", "lo", "hi", "lo", "lo", "hi"]
    assert [nets[f"D3_{b}"] for b in range(7)] == ["hi", "lo", "lo", "lo", "lo", "hi", "lo"]
    assert "D3_7" not in nets


def test_phase_codes_use_seven_bits():
    nets = codes.rx_nets(dict(good(), phase=[127, 64, 0, 100]), "hi", "lo")
    assert [nets[f"D0_{b}"] for b in range(7)] == ["hi"] * 7
    assert [nets[f"D1_{b}"] for b in range(7)] == ["lo"] * 6 + ["hi"]
    assert [nets[f"D3_{b}"] for b in range(7)] == ["lo", "lo", "hi", "lo", "lo", "hi", "hi"]
    codes.check(dict(good(), phase=[127, 64, 0, 100]))


@pytest.mark.parametrize("key, value", [
    ("cm_c", [0, 0, 0]), ("cm_p", [0, 0, 0, -1]), ("vref", [256] * 12),
    ("phase", [128, 0, 0, 0]), ("phase", [0, 0, -1, 0]), ("phase", [64, 64, 64]),
    ("count_pu", 64), ("post_count", 16)])
def test_garbled_sets_are_refused(key, value):
    with pytest.raises(codes.CodeError):
        codes.check(dict(good(), **{key: value}))


def test_missing_key_is_refused():
    broken = good()
    del broken["vref"]
    with pytest.raises(codes.CodeError):
        codes.check(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        codes.load(tmp_path / "absent.toml")
