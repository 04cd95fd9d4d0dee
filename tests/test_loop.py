import pathlib

import pytest

from roctan_meas import loop
from roctan_meas.transitions import RecordError

CASES = pathlib.Path(__file__).parent / "cases"

# What benches/loop_ac.sp prints at the settled state of tests/cases/loop_settled.ic (S 20 mV,
# C 200 mV, both positive, so f1 carries S and f2 C).
OUTPUT = """bit_s = 1
bit_c = 1
bit_m = 0
sine_mv = 20
cosine_mv = 200
f1_mv = 19
f2_mv = 200
"""


def settled():
    return loop.read_settled(CASES / "loop_settled.ic")


def test_read_settled_takes_every_node():
    values = loop.read_settled(CASES / "loop_settled.ic")
    assert values["sp"] == 0.61 and values["m"] == 0 and len(values) == 15


def test_read_settled_fails_on_an_unparsed_line(tmp_path):
    (tmp_path / "bad.ic").write_text(".ic v(sp) = 0.61\n.ic v(sn) 0.59\n")
    with pytest.raises(RecordError, match="unparsed"):
        loop.read_settled(tmp_path / "bad.ic")


def test_read_settled_fails_without_nodes(tmp_path):
    (tmp_path / "empty.ic").write_text("* Intermediate Transient Solution\n")
    with pytest.raises(RecordError, match="no node"):
        loop.read_settled(tmp_path / "empty.ic")


def test_nodeset_leaves_out_thermal_nodes():
    lines = loop.nodeset_lines(settled())
    assert ".nodeset v(sp)=0.61\n" in lines and ".nodeset v(drive_sp)=0.61\n" in lines
    assert not any(".dt" in line for line in lines)


@pytest.mark.parametrize("degrees, bits", [(3, (1, 1, 0)), (47, (1, 1, 1)), (86, (1, 1, 1)), (200, (0, 0, 0))])
def test_expected_state(degrees, bits):
    state = loop.expected_state(degrees)
    assert (state["bit_s"], state["bit_c"], state["bit_m"]) == bits


def test_check_state_passes_the_settled_state():
    loop.check_state(OUTPUT, settled(), settled(), 3)


def test_check_state_passes_analog_nodes_that_moved():
    operating = dict(settled(), sp=0.612, f1p=0.59)
    loop.check_state(OUTPUT, settled(), operating, 3)


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Transient op started"])
def test_check_state_fails_when_newton_fell_back(note):
    with pytest.raises(RecordError, match="Newton did not converge"):
        loop.check_state(OUTPUT + note + "\n", settled(), settled(), 3)


def test_check_state_fails_when_a_railed_node_flipped():
    operating = dict(settled(), m=1.1)
    with pytest.raises(RecordError, match="left the settled state: m"):
        loop.check_state(OUTPUT, settled(), operating, 3)


def test_check_state_fails_when_a_railed_node_is_missing():
    operating = settled()
    del operating["c"]
    with pytest.raises(RecordError, match="no operating voltage of c"):
        loop.check_state(OUTPUT, settled(), operating, 3)


def test_check_state_fails_on_a_wrong_bit():
    with pytest.raises(RecordError, match="bit_m"):
        loop.check_state(OUTPUT, settled(), settled(), 47)


def test_check_state_fails_on_a_wrong_route():
    with pytest.raises(RecordError, match="the fold gives"):
        loop.check_state(OUTPUT.replace("f2_mv = 200", "f2_mv = 20"), settled(), settled(), 3)


def test_check_state_fails_on_a_missing_figure():
    with pytest.raises(RecordError):
        loop.check_state(OUTPUT.replace("f1_mv = 19\n", ""), settled(), settled(), 3)


def test_worst_takes_the_smallest_margin_of_its_loop():
    found = {("dm", "s", 3): (57.0, 1.1), ("dm", "c", 47): (54.7, 1.08), ("cm", "c", 47): (40.0, 0.5)}
    assert loop.worst(found, "dm") == (("dm", "c", 47), (54.7, 1.08))
