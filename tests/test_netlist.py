# ------------------------------------------------------------------------------
# test_netlist.py  xschem output to a subcircuit with wire loads
# ------------------------------------------------------------------------------

import pathlib

import pytest

import scripts

CASES = pathlib.Path(__file__).parent / "cases"
netlist = scripts.load("tools/netlist.py", "netlist")
PINS = ["A", "B", "OUT", "VSS"]


def loaded(text):
    return sorted(line.split()[1] for line in text.splitlines() if line.startswith("Cwire_"))


def test_plain_cell_loads_every_net_but_the_supplies():
    text = netlist.convert("leg", (CASES / "xschem_unit.spice").read_text(), PINS)
    assert ".subckt leg A B OUT VSS\n" in text
    assert loaded(text) == ["A", "B", "OUT", "X"]


def test_weighted_unit_cell_loads_its_inner_nets_only():
    text = netlist.convert("leg", (CASES / "xschem_unit.spice").read_text(), PINS, ["weight=1"])
    assert ".subckt leg A B OUT VSS weight=1\n" in text
    assert loaded(text) == ["X"]


def test_symbol_template_gives_the_parameters(tmp_path):
    symbol = tmp_path / "leg.sym"
    symbol.write_text('K {type=subcircuit\nformat="@name @pinlist @symname weight=@weight"\n'
                      'template="name=x1 weight=1"\n}\nB 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}\n')
    assert netlist.symbol_parameters(symbol) == ["weight=1"]
    assert netlist.symbol_pins(symbol) == ["A"]
    symbol.write_text('K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n')
    assert netlist.symbol_parameters(symbol) == []


@pytest.mark.parametrize("replace", [("**.ends\n", ""), ("**.subckt leg A B OUT VSS", "**.subckt leaf A B OUT VSS"),
                                     ("N2 OUT B X VSS", "E2 OUT B X VSS")])
def test_garbled_output_fails(replace):
    text = (CASES / "xschem_unit.spice").read_text().replace(*replace)
    with pytest.raises(netlist.NetlistError):
        netlist.convert("leg", text, PINS)


def test_ports_other_than_the_symbols_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.convert("leg", (CASES / "xschem_unit.spice").read_text(), ["A", "B", "VSS", "OUT"])
