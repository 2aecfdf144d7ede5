"""SPEF reader and writer."""

import logging
from collections import namedtuple
from pathlib import Path

import pytest

from unwound_rc.nets import Net
from unwound_rc.nets.spef import SpefError, read_spef, write_spef
from unwound_rc.nets.tree import tree
from unwound_rc.nets.wire import wire

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "inv_to_latch.spef"

Layer = namedtuple("Layer", "name resistance capacitance")
METAL2 = Layer("Metal2", 0.84375, 6.8784e-17)
METAL3 = Layer("Metal3", 0.5, 9.0e-17)

FF = 1e-15

# hand sums of the case, in ohm and fF; coupling capacitance counts whole on each net
CASE_NETS = {
    "n1": (12 + 18.5 + 6.4 + 22.5 + 5, 1.2 + 3.5 + 4.0 + 2.5 + 1.0 + 0.8 + 0.6, ["u1:Y", "u2:D", "u3:A"]),
    "n2": (15 + 10, 0.9 + 2.1 + 1.5 + 0.6, ["u3:Y", "n2"]),
    "a": (8, 0.5 + 0.7, ["a", "u1:A"]),
}


def pins(net):
    return [pin for pin, _ in net.ports]


def edited(tmp_path, old, new, name="edited.spef"):
    """The case with one line replaced, and the number of that line."""
    lines = CASE.read_text().splitlines()
    number = lines.index(old) + 1
    lines[number - 1] = new
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path, number


def test_case_totals_by_hand(caplog):
    assert CASE.is_file(), f"case not found: {CASE}"
    with caplog.at_level(logging.INFO, logger="unwound_rc.nets.spef"):
        spef = read_spef(CASE)
    print(f"{CASE.name}: design {spef.design}, nets {', '.join(net.name for net in spef.nets)}")
    assert spef.design == "inv_to_latch"
    assert [net.name for net in spef.nets] == ["n1", "n2", "a"]

    # totals against the hand sums
    for name, (ohms, femtofarads, ports) in CASE_NETS.items():
        net = spef.net(name)
        print(f"  {name}: {net.total_resistance():.6g} ohm, {net.total_capacitance() / FF:.6g} fF, "
              f"ports {', '.join(pins(net))}")
        assert net.total_resistance() == pytest.approx(ohms, rel=1e-12, abs=0)
        assert net.total_capacitance() == pytest.approx(femtofarads * FF, rel=1e-12, abs=0)
        assert spef.totals[name] == pytest.approx(femtofarads * FF, rel=1e-12, abs=0)
        assert pins(net) == ports

    # the coupling capacitor, once in each net, grounded at its own node
    assert spef.grounded == {"n1": 1, "n2": 1, "a": 0}
    assert spef.grounded_couplings == 2
    assert "2 coupling capacitors grounded" in caplog.text
    n1 = spef.net("n1")
    assert "n2:1" not in n1.nodes
    assert sum(farads for node, farads in n1.capacitors if n1.nodes[node] == "n1:2") == \
        pytest.approx(4.6 * FF, rel=1e-12, abs=0)


def test_case_units_and_names():
    spef = read_spef(CASE)
    n1 = spef.net("n1")
    print(f"n1 nodes: {', '.join(n1.nodes)}")

    # 0.012 KOHM and 0.0012 PF
    first = {(n1.nodes[a], n1.nodes[b]): ohms for a, b, ohms in n1.resistors}
    assert first[("u1:Y", "n1:1")] == pytest.approx(12.0, rel=1e-12, abs=0)
    caps = {n1.nodes[node]: farads for node, farads in n1.capacitors}
    assert caps["u1:Y"] == pytest.approx(1.2 * FF, rel=1e-12, abs=0)
    assert spef.units["capacitance"] == 1e-12 and spef.units["resistance"] == 1e3

    # name map references resolved into the SPEF form
    assert set(n1.nodes) == {"u1:Y", "u2:D", "u3:A", "n1:1", "n1:2", "n1:3"}
    assert spef.ports == {"a": "I", "gate": "I", "en": "I", "q": "O", "n2": "O"}


def test_round_trip(tmp_path):
    spef = read_spef(CASE)
    written = write_spef(spef.nets, tmp_path / "inv_to_latch.spef", design="inv_to_latch")
    again = read_spef(written)
    print(f"wrote and read back {written.name}: {', '.join(net.name for net in again.nets)}")
    assert [net.name for net in again.nets] == [net.name for net in spef.nets]
    for net in spef.nets:
        back = again.net(net.name)
        assert back.total_resistance() == pytest.approx(net.total_resistance(), rel=1e-12, abs=0)
        assert back.total_capacitance() == pytest.approx(net.total_capacitance(), rel=1e-12, abs=0)
        assert pins(back) == pins(net)
        assert sorted(back.nodes) == sorted(net.nodes)
    assert "*C_UNIT 1 FF" in written.read_text()
    assert "*I u1:Y O" in written.read_text() and "*P a I" in written.read_text()
    with pytest.raises(SpefError, match="no net n9"):
        again.net("n9")


def test_wire_and_tree_round_trip(tmp_path):
    line = wire(METAL2, 3000.0, name="n1", driver="u1:Y", sink="u2:D")
    branches = tree(METAL2, METAL3, 800.0, 4, 9, name="t1")
    names = ["u0:Y", "u1:A", "u2:D", "u3:A", "u4:A"]
    written = write_spef([line, branches], tmp_path / "nets.spef", pins={"t1": names})
    again = read_spef(written)
    print(f"wire {again.net('n1').total_resistance():.6g} ohm, tree {again.net('t1').total_resistance():.6g} ohm")

    # port nodes take the pin names
    assert again.net("n1").total_resistance() == pytest.approx(2531.25, rel=1e-12, abs=0)
    assert again.net("n1").total_capacitance() == pytest.approx(206.352 * FF, rel=1e-12, abs=0)
    assert pins(again.net("n1")) == ["u1:Y", "u2:D"]
    assert "u1:Y" in again.net("n1").nodes and "n1:0" not in again.net("n1").nodes
    assert pins(again.net("t1")) == names
    assert again.net("t1").total_capacitance() == pytest.approx(
        branches.total_capacitance(), rel=1e-11, abs=0)
    assert len(again.net("t1").resistors) == len(branches.resistors)


UNIT_NET = """*SPEF "IEEE 1481-1998"
*DESIGN "unit"
*DATE ""
*VENDOR "unwound-rc"
*PROGRAM "unwound-rc"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 {c_unit}
*R_UNIT 1 {r_unit}
*L_UNIT 1 HENRY

*D_NET n1 2.5

*CONN
*I u1:Y O
*I u2:A I

*CAP
1 u1:Y 1.0
2 u2:A 1.5

*RES
1 u1:Y u2:A 4.0
*END
"""


@pytest.mark.parametrize("small, large", [(("FF", "OHM"), ("PF", "KOHM")), (("PF", "KOHM"), ("FF", "OHM"))])
def test_units_scale_by_1000(tmp_path, small, large):
    nets = {}
    for c_unit, r_unit in (small, large):
        path = tmp_path / f"{c_unit}_{r_unit}.spef"
        path.write_text(UNIT_NET.format(c_unit=c_unit, r_unit=r_unit))
        nets[c_unit] = read_spef(path).net("n1")
        print(f"C in {c_unit}, R in {r_unit}: {nets[c_unit].total_capacitance():.4g} F, "
              f"{nets[c_unit].total_resistance():.4g} ohm")
    assert nets["FF"].total_capacitance() == pytest.approx(2.5e-15, rel=1e-12, abs=0)
    assert nets["PF"].total_capacitance() == pytest.approx(2.5e-12, rel=1e-12, abs=0)
    assert nets["FF"].total_resistance() == pytest.approx(4.0, rel=1e-12, abs=0)
    assert nets["PF"].total_resistance() == pytest.approx(4.0e3, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("3 *4:2 *2:D 0.0064", "3 *4:2 *2:D", "unknown or short statement"),
    ("3 *4:2 *2:D 0.0064", "3 *4:2 *2:D 0.0064x", "not a number"),
    ("3 *4:2 *2:D 0.0064", "*INDUC", "unknown or short statement"),
    ("2 *4:1 0.0035", "2 *4:1 0.0035 0.0035 1", "unknown or short statement"),
    ("2 *4:1 0.0035", "2 *9:1 0.0035", r"\*9 is not in the name map"),
    ("*I *3:A I *C 42.5 12.0 *L 0.0024 *D sg13g2_nand2_1", "*I *3:A I *C 42.5", "short attribute"),
    ("*I *3:A I *C 42.5 12.0 *L 0.0024 *D sg13g2_nand2_1", "*I *3:A X", "direction"),
    ("*I *2:D I *L 0.0021 *D sg13g2_dlhq_1", "*I *2:D I *L abc *D sg13g2_dlhq_1", "abc is not a number"),
    ("*I *1:Y O *C 10.0 5.0 *D sg13g2_inv_1", "*I *1:Y O *C abc 5.0 *D sg13g2_inv_1", "abc is not a number"),
    ("*I *1:Y O *C 10.0 5.0 *D sg13g2_inv_1", "*I *1:Y O *C 10.0 abc *D sg13g2_inv_1", "abc is not a number"),
    ("*N *4:2 *C 30.0 5.0", "*N *4:2 *S abc 0.2", "abc is not a number"),
    ("*N *4:2 *C 30.0 5.0", "*N *4:2 *S 0.1 abc", "abc is not a number"),
    ("7 *4:2 n2:1 0.0006", "7 n3:2 n2:1 0.0006", "touches no node"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", "C_UNIT needs"),
    ("*C_UNIT 1 PF", "*C_UNIT PF", "C_UNIT needs"),
    ("*C_UNIT 1 PF", "// no capacitance unit", r"no \*C_UNIT before"),
    ("2 *4:1 0.0035", "2 *4:1 -0.0035", "negative"),
    ("1 a *1:A 0.008", "1 a *1:A 0", "not positive"),
])
def test_garbled_line_refused(tmp_path, old, new, message):
    path, number = edited(tmp_path, old, new)
    print(f"line {number}: {new!r}")
    with pytest.raises(SpefError, match=message) as caught:
        read_spef(path)
    assert str(path) in str(caught.value)
    if "before" not in message:
        assert f"{path}:{number}:" in str(caught.value)


def test_missing_file_refused(tmp_path):
    missing = tmp_path / "absent.spef"
    print(f"reading {missing}")
    with pytest.raises(SpefError, match="not found") as caught:
        read_spef(missing)
    assert str(missing) in str(caught.value)


def test_truncated_and_empty_files_refused(tmp_path):
    text = CASE.read_text()
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:text.rindex("*END")])
    print("file cut before the last *END, then an empty file")
    with pytest.raises(SpefError, match=r"no \*END"):
        read_spef(cut)
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    with pytest.raises(SpefError, match=r"no \*SPEF"):
        read_spef(empty)
    header = tmp_path / "header.spef"
    header.write_text(text[:text.index("*D_NET")])
    with pytest.raises(SpefError, match=r"no \*D_NET"):
        read_spef(header)


def test_driver_count_refused(tmp_path):
    print("no driver on n1, then two")
    none, _ = edited(tmp_path, "*I *1:Y O *C 10.0 5.0 *D sg13g2_inv_1", "*I *1:Y I", "none.spef")
    with pytest.raises(SpefError, match="found none"):
        read_spef(none)
    two, _ = edited(tmp_path, "*I *3:A I *C 42.5 12.0 *L 0.0024 *D sg13g2_nand2_1", "*I *3:A O", "two.spef")
    with pytest.raises(SpefError, match="found u1:Y, u3:A"):
        read_spef(two)

    # a top-level input port drives, a top-level output does not
    port, _ = edited(tmp_path, "*P a I", "*P a O", "port.spef")
    with pytest.raises(SpefError, match="net a needs one driver"):
        read_spef(port)


def test_writer_refusals(tmp_path):
    print("nets the writer cannot name")
    odd = Net("n5")
    odd.add_resistor("n5:0", "stray", 10.0)
    odd.add_port("u1:Y", "n5:0")
    with pytest.raises(SpefError, match="inner node stray"):
        write_spef([odd], tmp_path / "odd.spef")

    line = wire(METAL2, 1000.0, name="n1", driver="u1:Y", sink="u2:D")
    with pytest.raises(SpefError, match="1 pin names for 2 ports"):
        write_spef([line], tmp_path / "short.spef", pins={"n1": ["u1:Y"]})
    with pytest.raises(SpefError, match="given twice"):
        write_spef([line], tmp_path / "twice.spef", pins={"n1": ["u1:Y", "u1:Y"]})
    with pytest.raises(SpefError, match="nets not written: n9"):
        write_spef([line], tmp_path / "other.spef", pins={"n9": ["u1:Y", "u2:D"]})


def test_binary_file_refused(tmp_path):
    binary = tmp_path / "binary.spef"
    binary.write_bytes(b'*SPEF "IEEE 1481-1998"\n\xff\xfe\x00\x81\n')
    print(f"reading {binary}")
    with pytest.raises(SpefError, match="not a text file") as caught:
        read_spef(binary)
    assert str(binary) in str(caught.value)
