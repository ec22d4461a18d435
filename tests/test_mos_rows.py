import pytest

from kadcell import mos_rows
from kadcell.layout import Layout
from kadcell.mos_rows import Mos, TwoRows


def inverter(name, source, net, body="vdd"):
    return [Mos(f"{name}n", "n", net, source, "vss", "vss", 0.84, 0.15),
            Mos(f"{name}p", "p", net, source, "vdd", body, 1.68, 0.15)]


def two_stages():
    return [inverter("a", "x", "y"), inverter("b", "y", "z"),
            [Mos("boost", "p", "z", "y", "top", "top", 2.0, 0.15, 2),
             Mos("pull", "n", "top", "vdd", "z", "vss", 1.0, 0.5)]]


@pytest.mark.parametrize("kwargs, message", [
    (dict(kind="x"), "neither 'n' nor 'p'"),
    (dict(fingers=0), "whole number of at least 1"),
    (dict(fingers=True), "whole number of at least 1"),
    (dict(fingers=1.5), "whole number of at least 1"),
    (dict(l=0.145), "below 0.15 um"),
    (dict(l=0.1525), "off the 5 nm grid"),
    (dict(w=1.0, fingers=3), "does not split into 3 fingers"),
    (dict(w=0.415), "below 0.42 um"),
    (dict(w=3.005), "above 3 um"),
    (dict(gate=""), "unnamed terminal"),
])
def test_device_rejects_bad_sizes(kwargs, message):
    values = dict(name="m", kind="n", drain="d", gate="g", source="s", body="vss", w=1.0, l=0.15, fingers=1)
    values.update(kwargs)
    with pytest.raises(ValueError, match=message):
        Mos(**values)


def test_device_just_inside_the_limits():
    assert Mos("m", "n", "d", "g", "s", "vss", 0.42, 0.15).finger == 420
    assert Mos("m", "n", "d", "g", "s", "vss", 6.0, 0.15, 2).finger == 3000
    assert Mos("m", "p", "d", "g", "s", "vdd", 1.0, 0.155, 2).strips() == ["s", "d", "s"]


@pytest.mark.parametrize("groups, message", [
    ([inverter("a", "x", "y"), inverter("a", "y", "z")], "used twice: an, ap"),
    ([[Mos("n1", "n", "y", "x", "vss", "other", 1.0, 0.15), Mos("p1", "p", "y", "x", "vdd", "vdd", 1.0, 0.15)]],
     "body must be vss"),
    ([[Mos("p1", "p", "y", "x", "vdd", "vdd", 1.0, 0.15), Mos("p2", "p", "y", "x", "vdd", "top", 1.0, 0.15),
       Mos("n1", "n", "y", "x", "vss", "vss", 1.0, 0.15)]], "mixes PMOS bodies"),
    ([inverter("a", "x", "y"), inverter("b", "y", "z", body="top"), inverter("c", "z", "w")],
     "split between two wells"),
    ([[Mos("n1", "n", "y", "x", "vss", "vss", 1.0, 0.15)]], "at least one nfet and one pfet"),
])
def test_rows_reject_bad_groups(groups, message):
    with pytest.raises(ValueError, match=message):
        TwoRows(groups)


def test_group_members_start_together():
    rows = TwoRows(two_stages())
    starts = {island.mos.name: island.x0 for kind in ("n", "p") for island in rows.islands[kind]}
    assert starts["an"] == starts["ap"]
    assert starts["bn"] == starts["bp"]
    # a new well keeps its distance from the last one
    assert [body for body, _, _ in rows.wells] == ["vdd", "top"]
    assert rows.wells[1][1] - rows.wells[0][2] >= mos_rows.WELL_GAP - mos_rows.PAD_GAP - mos_rows.PAD


def test_left_edge_packing_shares_free_levels():
    placed = mos_rows._pack([(0, 1000, "a"), (500, 2000, "b"), (1300, 3000, "c"), (2300, 2600, "d")])
    assert {net: level for net, _, level in placed} == {"a": 0, "b": 1, "c": 0, "d": 1}
    assert mos_rows._count(placed) == 2
    assert mos_rows._count([]) == 0


def test_trunks_join_channels_and_rails():
    rows = TwoRows(two_stages())
    needs, trunks, _ = rows.route()
    # x, y and z are on both rows; vdd reaches an nfet gate and top an nfet drain, so each needs its rail
    assert set(trunks) == {"x", "y", "z", "vdd", "top"}
    assert needs["vdd"]["rails"] == {"vdd"} and needs["top"]["rails"] == {"top"}
    assert needs["top"]["p"] == [] and len(needs["top"]["n"]) == 2
    positions = sorted(trunks.values())
    assert all(b - a >= mos_rows.TRUNK_PITCH for a, b in zip(positions, positions[1:]))


def test_every_port_is_labelled_and_the_schematic_lists_every_finger():
    rows = TwoRows(two_stages())
    layout = Layout("t")
    rows.draw(layout, ports=("x", "z", "vdd", "vss"))
    assert layout.ports() == ["x", "z", "vdd", "vss"]
    lines = rows.subckt("t", ["x", "z", "vdd", "vss"]).devices
    assert "Xboost z y top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2" in lines
    assert len(layout.on("poly")) > 0 and len(layout.on("via2")) >= 4
    with pytest.raises(ValueError, match="no metal to label: nowhere"):
        TwoRows(two_stages()).draw(Layout("t"), ports=("x", "nowhere"))


def test_reserved_places_keep_trunks_away():
    rows = TwoRows([inverter(f"s{index}", f"n{index}", f"n{index + 1}") for index in range(6)])
    _, free, _ = rows.route()
    spot = free["n3"]
    _, moved, _ = rows.route(reserved=[spot])
    assert all(abs(x - spot) >= mos_rows.RESERVED_CLEAR for x in moved.values())


def test_unknown_extra_place_is_refused():
    with pytest.raises(ValueError, match="unknown place"):
        TwoRows(two_stages()).route({"y": [("m3", 0)]})
