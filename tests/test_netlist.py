import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "flow" / "encoder"))

from netlist import NetlistError, convert  # noqa: E402

CDL = (pathlib.Path(__file__).parent / "cases" / "netlist_small.cdl").read_text()
KIT = """
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
"""


def test_ports_and_instances():
    lines = convert(CDL, KIT).splitlines()
    assert lines[1] == (".subckt encoder_cells vdd vss clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 "
                        "code0 code1 code2 code3 code4 code5")
    assert lines[2] == "Xinput1 net1 c vdd vss sg13g2_buf_1"
    assert lines[3] == "Xcode__0____DFF_PN0_ code0 clknet_0_clk held__9__ rst_n vdd vss sg13g2_dfrbpq_1"
    assert lines[-1] == ".ends encoder_cells"


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not a cell of the kit"):
        convert(CDL.replace("sg13g2_buf_1", "sg13g2_buf_9"), KIT)


def test_wrong_pin_count_fails():
    with pytest.raises(NetlistError, match="3 pins"):
        convert(CDL.replace("Xinput1 net1 c VDD VSS", "Xinput1 net1 VDD VSS"), KIT)


def test_missing_port_fails():
    with pytest.raises(NetlistError, match="differ"):
        convert(CDL.replace(" rst_n s ", " s "), KIT)


def test_names_that_meet_fail():
    with pytest.raises(NetlistError, match="both become"):
        convert(CDL.replace("Xinput1 net1", "Xinput1 held__9__"), KIT)


def test_empty_netlist_fails(tmp_path):
    cdl = tmp_path / "empty.cdl"
    cdl.write_text("")
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "encoder" / "netlist.py"), str(cdl), str(kit),
                             str(tmp_path / "out.sp")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()
