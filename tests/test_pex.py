# ==============================================================================
# test_pex.py  Known-answer tests of the simulation netlist
# ==============================================================================

import pytest

from frowake import pex

NETLIST = """* two resistors in series with their bodies, and a shorted dummy
.subckt cell a b vss
X1 a m vss rppd l=7.5u w=1u
X2 m b vss rppd l=7.5u w=1u
X3 vss vss vss rppd l=7.5u w=1u
C1 body1 vss 1e-15
C2 body1 a 4e-17
C3 body1 m 4e-17
C4 body2 vss 1e-15
C5 body2 m 4e-17
C6 body2 b 4e-17
C7 body1 body2 8e-17
C8 body3 vss 1e-15
C9 body3 body2 2e-17
C10 a b 1e-16
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
Rfloat2 body3 0 1e15
.ends cell
"""


def capacitances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cf"):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def test_bodies_fold_half_to_each_end():
    text, count, _, _ = pex.fold(NETLIST)
    found = capacitances(text)
    assert count == 3
    assert "body" not in "".join(line for line in text.splitlines() if not line.startswith("*"))
    # Each body's 1 fF to vss splits over its resistor's ends, and body3's
    # 20 aF to body2 lands on m and b from vss.
    assert found[("a", "vss")] == exactly(0.5e-15)
    assert found[("b", "vss")] == exactly(0.5e-15 + 1e-17)
    assert found[("m", "vss")] == exactly(1e-15 + 1e-17)
    assert found[("a", "b")] == exactly(1e-16 + 2e-17)
    assert found[("a", "m")] == exactly(6e-17)
    assert found[("b", "m")] == exactly(6e-17)
    assert len(found) == 6


def test_dummy_body_folds_onto_its_own_net():
    text, _, before, after = pex.fold(NETLIST)
    # body3 lies on the shorted dummy, so its 1 fF to vss vanishes, and the
    # halves of body-to-end capacitors that fall on one net are dropped
    assert before == exactly(3.36e-15)
    assert after == exactly(2.26e-15)
    assert "* body3 onto X3 (vss, vss)" in text


def test_order_of_resistors_does_not_matter():
    swapped = NETLIST.replace("X1 a m vss rppd l=7.5u w=1u\nX2 m b vss rppd l=7.5u w=1u",
                              "X2 m b vss rppd l=7.5u w=1u\nX1 a m vss rppd l=7.5u w=1u")
    assert capacitances(pex.fold(swapped)[0]) == capacitances(pex.fold(NETLIST)[0])


def test_floating_net_without_resistor_fails():
    text = ".subckt cell a vss\nC1 lost vss 1e-15\nC2 lost a 1e-16\n.ends cell\n"
    with pytest.raises(pex.PexError):
        pex.fold(text)


def test_garbled_capacitor_fails():
    with pytest.raises(pex.PexError):
        pex.fold(NETLIST.replace("C10 a b 1e-16", "C10 a b lots"))


SCHEMATIC = """.subckt cell a b vss
XQ1 a b vss vss npn13G2 Nx=1 selft=0
XQ2 a b vss vss npn13G2 Nx=1 selft=0
.ends cell
"""


def test_selft_carried_to_every_npn():
    text = ".subckt cell a b vss\nX1 a b vss vss npn13g2 nx=1\nX2 a b vss vss npn13g2 nx=1\n.ends cell\n"
    result, count = pex.carry_selft(text, pex.schematic_selft(SCHEMATIC))
    assert count == 2
    assert result.count("npn13g2 nx=1 selft=0") == 2


def test_schematic_without_selft_changes_nothing():
    text = ".subckt cell a b vss\nX1 a b vss vss npn13g2 nx=1\n.ends cell\n"
    assert pex.schematic_selft(SCHEMATIC.replace(" selft=0", "")) is None
    assert pex.carry_selft(text, None) == (text, 0)


def test_schematic_npn_disagreeing_fails():
    with pytest.raises(pex.PexError):
        pex.schematic_selft(SCHEMATIC.replace("Nx=1 selft=0\nXQ2", "Nx=1\nXQ2"))


FINGERS = """* three fingers of one device, one with drain and source swapped, a
* finger of another length, and a dummy
.subckt mirror out bias vdd
X1 vdd bias out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=1u l=10u pre_layout=0
X2 out bias vdd vdd sg13_lv_pmos ad=0.5p pd=4u as=0.6p ps=7u w=1u l=10u pre_layout=0
X3 vdd bias out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=10u pre_layout=0
X4 vdd bias out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=1u l=20u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=10u pre_layout=0
C1 out vdd 1e-15
.ends mirror
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_become_one_device():
    text, merged, dropped = pex.merge_fingers(FINGERS)
    found = devices(text)
    assert (merged, dropped) == (2, 1)
    assert sorted(found) == ["X1", "X4"]
    nets, params = found["X1"]
    assert nets == ["vdd", "bias", "out", "vdd"]
    assert float(params["w"]) == exactly(4e-6)
    assert params["ng"] == "3"
    assert params["l"] == "10u"


def test_swapped_finger_adds_to_the_right_terminal():
    text, _, _ = pex.merge_fingers(FINGERS)
    params = devices(text)["X1"][1]
    assert float(params["ad"]) == exactly(1.2e-12)
    assert float(params["as"]) == exactly(1.3e-12)
    assert float(params["pd"]) == exactly(11e-6)
    assert float(params["ps"]) == exactly(10e-6)


def test_other_length_and_capacitors_stay():
    text, _, _ = pex.merge_fingers(FINGERS)
    assert devices(text)["X4"][1]["ng"] == "1"
    assert "C1 out vdd 1e-15" in text


def test_garbled_mos_parameter_fails():
    with pytest.raises(pex.PexError):
        pex.merge_fingers(FINGERS.replace("pre_layout=0\nX2", "pre_layout\nX2"))


def test_end_to_end(tmp_path, capsys):
    source = tmp_path / "extracted.spice"
    source.write_text(NETLIST.replace("X3 vss vss vss rppd l=7.5u w=1u",
                                      "X3 vss vss vss rppd l=7.5u w=1u\nX9 a b vss vss npn13g2 nx=1"))
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    target = tmp_path / "out.spice"
    assert pex.main([str(source), str(schematic), str(target)]) == 0
    written = target.read_text()
    assert "X9 a b vss vss npn13g2 nx=1 selft=0" in written
    assert "body1" not in "".join(line for line in written.splitlines() if not line.startswith("*"))
    assert "3 resistor bodies folded" in capsys.readouterr().out


def test_missing_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    assert pex.main([str(source), str(schematic), str(tmp_path / "out.spice")]) == 1


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    assert pex.main([str(tmp_path / "absent.spice"), str(schematic), str(tmp_path / "out.spice")]) == 1
