import pytest

from roctan_meas import side_deck, supply
from roctan_meas.transitions import RecordError

RUN = """* run at tt, 1.2 V, 27 C
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(RUN)
    netlist = tmp_path / "encoder_cells.sp"
    netlist.write_text("")
    monkeypatch.setattr(supply, "NETLIST", netlist)
    return tmp_path


def fake_run(output, seen):
    def run(folder, name, deck, extra, cells=True):
        seen.extend(extra)
        return folder / name, output
    return run


def test_current_of_a_run_that_ends_on_its_code(folder, monkeypatch):
    seen = []
    monkeypatch.setattr(side_deck, "run", fake_run("idd_encoder_ua = 1.83\ncode_end = 4\n", seen))
    assert supply.encoder_current(folder, 2.5e6) == 1.83
    assert seen[0] == ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    assert seen[-1] == ".param clock_hz=2500000\n"


def test_run_that_missed_its_code_gives_no_value(folder, monkeypatch):
    monkeypatch.setattr(side_deck, "run", fake_run("idd_encoder_ua = 0.01\ncode_end = 0\n", []))
    with pytest.raises(RecordError, match="did not run"):
        supply.encoder_current(folder, 2.5e6)


def test_missing_netlist_gives_no_value(folder, monkeypatch):
    monkeypatch.setattr(supply, "NETLIST", folder / "none.sp")
    with pytest.raises(RecordError, match="missing"):
        supply.encoder_current(folder, 2.5e6)
