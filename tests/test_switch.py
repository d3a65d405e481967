import pytest

from metalgridcheck import switch
from metalgridcheck.switch import Device, SwitchNetwork, UndecidedError

LENGTH = 0.13


def nmos(name, gate, source, drain, width=0.5, length=LENGTH):
    return Device(name, "n", gate, source, drain, width, length)


def pmos(name, gate, source, drain, width=0.8, length=LENGTH):
    return Device(name, "p", gate, source, drain, width, length)


def network(devices, inputs, pairs=(), ports=()):
    return SwitchNetwork(devices, {"VDD"}, {"VSS"}, inputs, pairs, ports)


def inverter(source, out, suffix=""):
    return [nmos(f"MN{suffix}", source, "VSS", out), pmos(f"MP{suffix}", source, "VDD", out)]


# static and dynamic nets

def test_inverter_has_no_dynamic_node():
    result = network(inverter("A", "Y"), ["A"], ports=["A", "Y"]).evaluate()

    assert result.dynamic == {}
    assert result.ratioed == {}
    assert result.stack == set()
    assert (result.vectors, result.states) == (2, 2)


def test_precharge_node_is_dynamic_at_one_clock_level_only():
    # footed domino stage: x precharged at CLK 0, evaluated through A at CLK 1
    devices = [
        pmos("MP1", "CLK", "VDD", "x"),
        nmos("MN1", "A", "x", "foot"),
        nmos("MN2", "CLK", "foot", "VSS"),
        *inverter("x", "Y", "3"),
    ]
    result = network(devices, ["A", "CLK"], ports=["A", "CLK", "Y"]).evaluate()

    assert result.dynamic == {"x": {"A=0 CLK=1"}}
    assert result.stack == {"foot"}
    assert result.ratioed == {}
    # x holds either level at A=0 CLK=1, one state each at the three other vectors
    assert (result.vectors, result.states) == (4, 5)


def test_cross_coupled_inverters_hold_two_states_and_no_dynamic_node():
    devices = inverter("b", "a", "1") + inverter("a", "b", "2")
    result = network(devices, []).evaluate()

    assert result.dynamic == {}
    assert (result.vectors, result.states) == (1, 2)


# ratioed nets

SIDE = {1: "high", 0: "low", None: "undecided"}


def pseudo_nmos(pull_up, pull_down):
    """Y pulled up by a PMOS whose gate is on VSS, pulled down by the devices given, and inverted to Z."""
    return [pmos("MP1", "VSS", "VDD", "Y", *pull_up), *pull_down, *inverter("Y", "Z", "2")]


@pytest.mark.parametrize("pull_up, pull_down, level", [
    pytest.param((1.0, LENGTH), (0.5, LENGTH), 1, id="pull-up wider"),
    pytest.param((0.5, LENGTH), (1.0, LENGTH), 0, id="pull-down wider"),
    pytest.param((1.0, 0.26), (0.6, LENGTH), 0, id="pull-up wider and twice as long"),
    pytest.param((0.6, LENGTH), (1.0, 0.26), 1, id="pull-down wider and twice as long"),
    pytest.param((0.5, LENGTH), (0.5, LENGTH), None, id="equal"),
])
def test_ratioed_net_takes_the_level_of_the_stronger_side(pull_up, pull_down, level):
    cell = network(pseudo_nmos(pull_up, [nmos("MN1", "A", "Y", "VSS", *pull_down)]), ["A"], ports=["A", "Z"])

    assert cell.drive("Y", {"A": 1}) == ("ratioed", level)
    assert cell.drive("Y", {"A": 0}) == ("driven", 1)
    result = cell.evaluate()
    assert result.ratioed == {"Y": {f"A=1 ({SIDE[level]})"}}
    assert result.dynamic == {}
    # with no level Y is free at A=1, so Z is held at both levels
    assert result.states == (3 if level is None else 2)


# Each NMOS of the series pair has W/L 10, so the pair counts as W/L 5 (L/W 0.1 + 0.1). A lone PMOS of
# W/L 5.5 beats it and one of 4.5 does not; taking the weaker device of the pair (10) would let the
# pair win both.
SERIES_WIDTH = 1.3


@pytest.mark.parametrize("pull_up_width, level", [
    pytest.param(0.715, 1, id="pull-up W/L 5.5"),
    pytest.param(0.585, 0, id="pull-up W/L 4.5"),
])
def test_series_devices_add_as_resistances(pull_up_width, level):
    pull_down = [nmos("MN1", "A", "Y", "mid", SERIES_WIDTH), nmos("MN2", "A", "mid", "VSS", SERIES_WIDTH)]
    cell = network(pseudo_nmos((pull_up_width, LENGTH), pull_down), ["A"], ports=["A", "Z"])

    assert cell.drive("Y", {"A": 1}) == ("ratioed", level)


# Two pull-down paths of W/L 10 and 4 against a pull-up of W/L 8 or 12. The stronger path alone counts,
# so the pull-up of 12 wins although the two paths side by side would make 14.
@pytest.mark.parametrize("pull_up_width, level", [
    pytest.param(1.04, 0, id="pull-up W/L 8"),
    pytest.param(1.56, 1, id="pull-up W/L 12"),
])
@pytest.mark.parametrize("strong_first", [True, False], ids=["strong path first", "weak path first"])
def test_least_resistive_path_counts(pull_up_width, level, strong_first):
    paths = [nmos("MN1", "A", "Y", "VSS", 1.3), nmos("MN2", "A", "Y", "VSS", 0.52)]
    if not strong_first:
        paths.reverse()
    cell = network(pseudo_nmos((pull_up_width, LENGTH), paths), ["A"], ports=["A", "Z"])

    assert cell.drive("Y", {"A": 1}) == ("ratioed", level)


# bounds

@pytest.mark.parametrize("limit, decided", [(7, True), (6, False)], ids=["at the count", "one below"])
def test_more_partial_states_than_max_branches_is_undecided(monkeypatch, limit, decided):
    # the cross-coupled pair takes 7 partial states: the empty one, a at 1 and at 0, and b at both under each
    monkeypatch.setattr(switch, "MAX_BRANCHES", limit)
    cell = network(inverter("b", "a", "1") + inverter("a", "b", "2"), [])

    if decided:
        assert cell.evaluate().states == 2
        return
    with pytest.raises(UndecidedError, match=f"more than {limit} partial states"):
        cell.evaluate()


# input vectors

def clocked_pair():
    """Y pulled up by a PMOS on CK and down by an NMOS on CKB."""
    return [pmos("MP1", "CK", "VDD", "Y"), nmos("MN1", "CKB", "Y", "VSS"), *inverter("Y", "Z", "2")]


def test_complementary_pair_is_one_signal():
    cell = network(clocked_pair(), ["CK", "CKB"], pairs=[("CK", "CKB")], ports=["CK", "CKB", "Z"])

    assert list(cell.vectors()) == [{"CK": 0, "CKB": 1}, {"CK": 1, "CKB": 0}]
    result = cell.evaluate()
    assert result.vectors == 2
    assert result.dynamic == {"Y": {"CK=1 CKB=0"}}
    # the pull-up of W 0.8 um beats the pull-down of W 0.5 um
    assert result.ratioed == {"Y": {"CK=0 CKB=1 (high)"}}


def test_unpaired_inputs_are_independent():
    result = network(clocked_pair(), ["CK", "CKB"], ports=["CK", "CKB", "Z"]).evaluate()

    assert result.vectors == 4
    assert result.dynamic == {"Y": {"CK=1 CKB=0"}}


# series stacks

def nand2(*extra):
    return [
        pmos("MP1", "A", "VDD", "Y"), pmos("MP2", "B", "VDD", "Y"),
        nmos("MN1", "A", "Y", "mid"), nmos("MN2", "B", "mid", "VSS"),
        *extra,
    ]


def test_stack_net_that_drives_no_gate_is_listed_apart():
    result = network(nand2(), ["A", "B"], ports=["A", "B", "Y"]).evaluate()

    assert result.stack == {"mid"}
    assert result.dynamic == {}


def test_stack_net_that_drives_a_gate_is_dynamic():
    result = network(nand2(*inverter("mid", "Z", "3")), ["A", "B"], ports=["A", "B", "Y", "Z"]).evaluate()

    assert result.stack == set()
    assert result.dynamic == {"mid": {"A=0 B=0"}}
