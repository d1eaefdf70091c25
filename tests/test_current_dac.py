# dac6 top level generator

import pytest

from kiepair.blocks import current_dac, dac6
from kiepair.blocks.current_dac import (DAC6, CurrentDac, LayoutError, channel_height, draw_channel, drop_positions,
                                        order_tracks)
from kiepair.draw import new_layout, region

PORTS = "D0 D1 D2 D3 D4 D5 IOUTP IOUTN IREF ICAS VDD VSS".split()


def test_dac6_ports_in_order():
    print("dac6 ports:", DAC6.ports)
    assert DAC6.ports == PORTS
    assert DAC6.schematic().ports == PORTS


def test_schematic_joins_rows_on_bit_and_gate_nets():
    instances = {item.name: item for item in DAC6.schematic().devices}
    print({name: item.subcircuit for name, item in instances.items()})
    assert instances["array"].nets[:6] == instances["switch"].nets[:6] == [f"N{bit}" for bit in range(6)]
    assert instances["switch"].nets[6:18] == instances["driver"].nets[6:18]


@pytest.mark.parametrize("changes, words", [
    ({"bits": 5}, "only the dac6 array"),
    ({"bits": 0}, "whole number from 1 to 8"),
    ({"bits": 9}, "whole number from 1 to 8"),
    ({"bits": 6.0}, "whole number from 1 to 8"),
    ({"bits": True}, "whole number from 1 to 8"),
    ({"segments": 2}, "unary segments are not drawn yet"),
    ({"source": "pfet_01v8"}, "not drawn yet"),
    ({"reference_units": 8}, "only the dac6 array"),
    ({"unit": dac6.UnitSize(2.0, 8.0, 2.4, 0.5)}, "only the dac6 array"),
    ({"name": "dac 6"}, "must be a word"),
])
def test_refused(changes, words):
    arguments = {"name": "dac6", "bits": 6, **changes}
    print(f"refusing {changes}")
    with pytest.raises(ValueError, match=words):
        CurrentDac(**arguments)


def test_tracks_ordered_where_a_drop_meets_a_rise():
    # A drops where B rises, so A must take the higher track, in both listing orders
    links = [("A", 1000, 5000, 400), ("B", 9000, 1000, 400)]
    for order in (links, links[::-1]):
        print("links", order, "tracks", order_tracks(order))
        assert order_tracks(order) == ["A", "B"]


@pytest.mark.parametrize("gap, order", [(540, ["A", "B"]), (535, ["B", "A"])])
def test_tracks_either_side_of_the_clearance(gap, order):
    # B drops at 0 and A rises gap nm away; 540 nm is a 400 nm wire plus m2.2
    links = [("A", 20000, gap, 400), ("B", 0, 30000, 400)]
    print(f"rise {gap} nm from a drop: tracks {order_tracks(links)}")
    assert order_tracks(links) == order


def test_tracks_that_block_each_other_fail():
    links = [("A", 1000, 5000, 400), ("B", 5000, 1000, 400)]
    print("two links, each dropping where the other rises")
    with pytest.raises(LayoutError, match="block each other"):
        order_tracks(links)


def test_channel_too_low_fails():
    layout = new_layout()
    cell = layout.create_cell("channel")
    links = [("A", 1000, 5000, 400), ("B", 9000, 12000, 400)]
    height = channel_height(links)
    print(f"channel of {height - 5} nm for two tracks")
    with pytest.raises(LayoutError, match="holds no 2 tracks"):
        draw_channel(cell, links, height - 5, 0)
    draw_channel(cell, links, height, 0)
    assert region(cell, "via2").count() == 4


def test_drops_stay_apart_in_free_windows():
    wanted = {"N0": 50000, "N1": 50100, "N2": 20000, "N3": 52000, "N4": 10, "N5": 90000}
    drops = drop_positions(wanted, 9000)
    print(drops)
    windows = [(column * 9000 + current_dac.DROP_WINDOW[0], column * 9000 + current_dac.DROP_WINDOW[1])
               for column in current_dac.DROP_COLUMNS]
    for x in drops.values():
        assert any(low <= x <= high for low, high in windows)
    places = sorted(drops.values())
    assert all(high - low >= 400 + 140 for low, high in zip(places, places[1:]))


def test_no_free_column_fails():
    crowded = {f"N{index}": 20000 for index in range(80)}
    print("80 drops for the free windows of eight columns")
    with pytest.raises(LayoutError, match="no free column"):
        drop_positions(crowded, 9000)
