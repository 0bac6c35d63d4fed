import pytest

from gwatsense import reduce

UNIT = reduce.Unit(head_length=1.5e-6, cap_fixed=0.1e-15, cap_per_length=1e-10)
MODELS = {"0.5u": UNIT}

# a flat extraction as Magic writes it: fingers apart, a dummy, a floating net, a resistor chain
FLAT = """.subckt cell a b vss
X1 a g vss vss sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.68p pd=2.38u ps=4.68u
X2 a g vss vss sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.68p pd=2.38u ps=4.68u
X3 vss g a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.38p pd=4.68u ps=2.38u
X4 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u
X5 a n1 vss rsil l=50u w=0.5u
X6 n2 n1 vss rsil l=50u
+ w=0.5u
X7 n2 b vss rsil l=50u w=0.5u
X8 vss vss cap_cmim l=20u w=20u
X9 b vss cap_cmim l=20u w=20u
X10 b vss cap_cmim l=20u w=20u
C1 n1 vss 3f
C2 a fl 2f
C3 fl b 2f
Rfloat0 fl 0 1e15
.ends
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("CR"):
            _, a, b, value = line.split()
            found[(a, b)] = float(value)
    return found


def test_fingers_become_one_instance_with_m_and_their_mean_junctions():
    text, counts = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    mos = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(mos) == 1
    fields = dict(field.split("=") for field in mos[0].split() if "=" in field)
    assert mos[0].startswith("XMR0 a g vss vss sg13_lv_nmos") and fields["m"] == "3"
    # on net a: 0.38 + 0.38 + 0.38 pm2 (the third finger has its source there), on vss 0.68 each
    assert reduce.value(fields["ad"]) == pytest.approx(0.38e-12)
    assert reduce.value(fields["as"]) == pytest.approx(0.68e-12)
    assert reduce.value(fields["pd"]) == pytest.approx(2.38e-6)
    assert reduce.value(fields["ps"]) == pytest.approx(4.68e-6)
    assert fields["w"] == "2u" and fields["l"] == "0.13u"
    assert counts["MOS fingers"] == 3 and counts["MOS devices"] == 1


def test_fingers_of_another_length_stay_apart():
    text, counts = reduce.reduce_subcircuit(FLAT.replace("X2 a g vss vss sg13_lv_nmos w=2u l=0.13u",
                                                         "X2 a g vss vss sg13_lv_nmos w=2u l=0.26u"), "cell", MODELS)
    assert counts["MOS devices"] == 2
    assert any("l=0.26u" in line and line.endswith("m=1") for line in text.splitlines())


def test_dummies_go_and_parallel_units_are_counted():
    text, counts = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    assert counts["dummies dropped"] == 2
    assert "vss vss vss vss" not in text
    assert "XCR0 b vss cap_cmim w=20u l=20u m=2" in text


def test_a_floating_net_is_eliminated_as_series_capacitors():
    text, counts = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    assert counts["floating nets eliminated"] == 1
    assert "fl" not in text.split()
    assert "Rfloat0" not in text
    # 2 fF in series with 2 fF
    assert capacitors(text)[("a", "b")] == pytest.approx(1e-15 + _coupling(), rel=1e-9)


def _coupling():
    # the a-b coupling of the chain: C1 at a third of the way, and the units' own body capacitance
    count, f = 3, 1 / 3
    cap_unit = UNIT.cap_fixed + UNIT.cap_per_length * 50e-6
    return -3e-15 * f * (1 - f) - cap_unit * (count * count - 1) / (6 * count)


def test_a_chain_becomes_one_unit_with_its_ends_kept():
    text, counts = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    units = [line for line in text.splitlines() if " rsil " in line]
    assert len(units) == 1
    name, a, b, body, model, width, length, bends = units[0].split()
    assert {a, b} == {"a", "b"} and body == "vss" and width == "w=0.5u" and bends == "b=0"
    assert reduce.value(length[2:]) == pytest.approx(3 * 50e-6 + 2 * UNIT.head_length)
    assert counts["resistor units merged"] == 3 and counts["resistor chains"] == 1


def test_inner_capacitors_go_to_the_ends_by_their_share_of_the_voltage():
    text, _ = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    caps = capacitors(text)
    cap_unit = UNIT.cap_fixed + UNIT.cap_per_length * 50e-6
    cap_merged = UNIT.cap_fixed + UNIT.cap_per_length * (150e-6 + 3e-6)
    extra = (3 * cap_unit - cap_merged) / 2
    # n1 sits a third of the way from a; unequal shares, so a swapped pair of ends would show
    assert caps[("a", "vss")] == pytest.approx(2e-15 + extra, rel=1e-9)
    assert caps[("b", "vss")] == pytest.approx(1e-15 + extra, rel=1e-9)
    # every capacitance to vss is kept
    total = 3e-15 + 2 * extra
    assert caps[("a", "vss")] + caps[("b", "vss")] == pytest.approx(total, rel=1e-9)


def test_a_unit_of_another_width_in_a_chain_is_refused():
    with pytest.raises(ValueError, match="differs"):
        reduce.reduce_subcircuit(FLAT.replace("X7 n2 b vss rsil l=50u w=0.5u", "X7 n2 b vss rsil l=50u w=1u"),
                                 "cell", MODELS)


def test_a_width_without_its_unit_model_is_refused():
    with pytest.raises(ValueError, match="no unit model"):
        reduce.reduce_subcircuit(FLAT, "cell", {})


def test_an_unparsed_capacitor_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        reduce.reduce_subcircuit(FLAT.replace("C1 n1 vss 3f", "C1 n1 vss"), "cell", MODELS)
    with pytest.raises(ValueError, match="not a SPICE number"):
        reduce.reduce_subcircuit(FLAT.replace("C1 n1 vss 3f", "C1 n1 vss three"), "cell", MODELS)


def test_the_chain_between_two_nets_reads_from_either_end():
    units, nodes = reduce.chain_between(FLAT, "cell", "b", "a")
    assert nodes[0] == "b" and nodes[-1] == "a"
    assert [unit.name for unit in units] == ["X7", "X6", "X5"]
    with pytest.raises(ValueError, match="0 chains"):
        reduce.chain_between(FLAT, "cell", "a", "vss")


def test_replace_needs_exactly_one_subcircuit():
    text, _ = reduce.reduce_subcircuit(FLAT, "cell", MODELS)
    assert reduce.replace_subcircuit("* top\n" + FLAT + "* after\n", "cell", text).endswith("* after\n")
    with pytest.raises(ValueError, match="exactly one"):
        reduce.replace_subcircuit(FLAT + FLAT, "cell", text)
