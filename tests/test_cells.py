# ---------------------------------------------------------------------------
# test_cells.py  listed cells are transistors, nets loaded once
# ---------------------------------------------------------------------------
import collections
import re

import pytest

from hohen_burst import deck, lane, lanedeck, netlist

CELLS = deck.listed_cells()
ALLOWED = {"n", "r", "c", "x"}


def cell_file(name):
    return deck.ROOT / "cells" / f"{name}.sp"


@pytest.mark.parametrize("name", CELLS)
def test_listed_cell_holds_transistors_and_no_ideal_element(name):
    text = cell_file(name).read_text()
    subckts, top = netlist.read(text)
    assert name in subckts, f"{name}.sp defines no subcircuit {name}"
    assert not top, f"{name}.sp has elements outside a subcircuit"
    kinds = collections.Counter(element.name[0] for subckt in subckts.values() for element in subckt.elements)
    assert set(kinds) <= ALLOWED, f"{name}.sp holds {sorted(set(kinds) - ALLOWED)} elements"
    flat = netlist.flatten(subckts, [netlist.Element("x0", subckts[name].ports, name, "")])
    devices = [model for _, _, model in flat if re.fullmatch(r"[np]mos_(slvt|lvt|rvt|sram)", model)]
    others = [element for element, _, model in flat if element.split(".")[-1][0] == "n" and model not in devices]
    assert devices or name == "term", f"{name} holds no transistor"
    assert not others, f"{name} holds devices of unknown models: {others[:3]}"


@pytest.mark.parametrize("name", CELLS)
def test_passives_follow_the_corner_spread(name):
    for subckt in netlist.read(cell_file(name).read_text())[0].values():
        for element in subckt.elements:
            words = element.line.split()
            if element.name[0] == "r":
                assert "rfac" in words[3], f"{name}: {element.name} is not scaled by rfac"
            if element.name[0] == "c":
                assert "cfac" in words[3], f"{name}: {element.name} is not scaled by cfac"


def test_lane_levels_use_only_listed_cells():
    subckts, _ = netlist.read("\n".join((deck.ROOT / "cells" / name).read_text() for name in ("frontend.sp", "lane.sp")))
    used = {element.model for subckt in subckts.values() for element in subckt.elements}
    assert used <= set(CELLS) | {"frontend"}


def test_every_lane_net_carries_one_wire_load():
    text = deck.lane_netlist()
    subckts, _ = netlist.read(text)
    pins = [pin for pin in lanedeck.PINS if pin not in netlist.GROUND]
    top = [netlist.Element("xlane", list(lanedeck.PINS), "lane", "")]
    top += [netlist.parse_element(line) for line in netlist.wire_lines(pins, prefix="top")]
    flat = netlist.flatten(subckts, top)
    loads = collections.Counter(nodes[0] for element, nodes, _ in flat if element.split(".")[-1].startswith(netlist.WIRE_PREFIX))
    every = {node for _, nodes, _ in flat for node in nodes} - netlist.GROUND
    assert every == set(loads), f"nets without a wire load: {sorted(every - set(loads))[:5]}"
    assert set(loads.values()) == {1}, f"nets loaded twice: {[net for net, count in loads.items() if count > 1][:5]}"


def test_annotation_loads_inner_nets_and_spares_ports():
    text = "\n".join([".subckt inner A B", "R1 A mid {1k*rfac}", "R2 mid B {1k*rfac}", ".ends inner",
                      ".subckt outer IN", "x1 IN tap inner", "C1 tap 0 {1f*cfac}", ".ends outer"])
    subckts, _ = netlist.read(netlist.annotate(text))
    flat = netlist.flatten(subckts, [netlist.Element("xtop", ["pin"], "outer", "")])
    loads = collections.Counter(nodes[0] for element, nodes, _ in flat if netlist.WIRE_PREFIX in element)
    assert loads == {"xtop.x1.mid": 1, "xtop.tap": 1}


def test_port_count_mismatch_fails():
    subckts, _ = netlist.read(".subckt one A B\nR1 A B {1k*rfac}\n.ends one")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subckts, [netlist.Element("x0", ["a"], "one", "")])
