import pytest

from roctan_meas import side_deck
from roctan_meas.transitions import RecordError

RUN = """* run at ss_cold, 1.14 V, -40 C
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=3 method=gear reltol=1e-4
.param vdd=1.14
.include cells.spice
vvdd vdd 0 {vdd}
"""


def test_printed_takes_the_last_value():
    output = "idd_analog_ua = 76.61\nother = 2\nidd_analog_ua = 76.62\n"
    assert side_deck.printed(output, "idd_analog_ua") == 76.62


def test_printed_ignores_longer_names():
    assert side_deck.printed("idd_ua_x = 3\nidd_ua = 4\n", "idd_ua") == 4


@pytest.mark.parametrize("output", ["", "idd_ua = nan?\n", "idd_ua =\n", "idd_ua not measured: no record\n"])
def test_printed_fails_without_a_number(output):
    with pytest.raises(RecordError):
        side_deck.printed(output, "idd_ua")


def test_header_takes_nominal_libraries_and_no_seed(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    lines = side_deck.header(tmp_path / "run.sp", tmp_path)
    assert lines[1].split()[-1] == "mos_ss"
    assert lines[2] == ".option method=gear reltol=1e-4\n"
    assert lines[-1] == f".include {tmp_path.resolve() / 'cells.spice'}\n"
    assert side_deck.header(tmp_path / "run.sp", tmp_path, cells=False)[-1] == ".param vdd=1.14\n"
    assert str(side_deck.kit_folder(lines)) == "/kit/ihp-sg13g2"


def test_header_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN.replace(".include cells.spice\n", ""))
    with pytest.raises(RecordError, match="no cell netlist"):
        side_deck.header(tmp_path / "run.sp", tmp_path)


LOOP_RUN = RUN + """.param angle_deg=3
.control
op
.endc
.param vdd=1.14
.end
"""


def test_netlist_deck_swaps_the_control_section_and_keeps_the_last_parameters(tmp_path):
    (tmp_path / "run.sp").write_text(LOOP_RUN)
    (tmp_path / "other.sp").write_text("Other control\n* about it\n.control\nac dec 10 1 10\n.endc\n.end\n")
    text = "".join(side_deck.netlist_deck(tmp_path, tmp_path / "other.sp", [".param angle_deg=47\n"]))
    assert f".include {tmp_path.resolve() / 'cells.spice'}\n" in text
    assert ".param angle_deg=3\n.param angle_deg=47\n.control\nac dec 10 1 10\n.endc\n.param vdd=1.14\n.end\n" in text
    assert "op\n" not in text and "about it" not in text
    assert text.startswith("* run at ss_cold")


def test_netlist_deck_without_a_control_section_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "other.sp").write_text("Other control\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RecordError, match="no control section"):
        side_deck.netlist_deck(tmp_path, tmp_path / "other.sp", [])
