import copy
from pathlib import Path

import pytest

from peak_damper import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent


def test_committed_cdl_has_table_sizes():
    # A filter's CDL carries the pe_sfdly_1 subcircuit of its stages too.
    for cdl in sorted((ROOT / "views" / "cdl").glob("*.cdl")):
        text = cdl.read_text()
        seen = netlist.check(text)
        subcircuits = {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
        assert cdl.stem in subcircuits, cdl.name
        expected = {key for key in sizes.DEVICES if key.split(".")[0] in subcircuits}
        assert seen == expected, cdl.name


def test_check_rejects_a_size_off_the_table():
    text = (ROOT / "views" / "cdl" / "pe_sfdly_1.cdl").read_text()
    wrong = text.replace("l=0.46u", "l=0.5u", 1)
    with pytest.raises(netlist.NetlistError, match="the table has 0.46"):
        netlist.check(wrong)


def test_check_rejects_an_unresolved_size():
    text = (ROOT / "views" / "cdl" / "pe_sfdly_1.cdl").read_text()
    with pytest.raises(netlist.NetlistError, match="not a size"):
        netlist.check(text.replace("w=0.3u", "w=?", 1))


@pytest.mark.parametrize("field, value", [("w", "wide"), ("l", 0.1), ("w", float("nan")), ("ng", 0), ("l", 0.4567)])
def test_garbled_entry_stops_the_tcl_array(tmp_path, field, value):
    table = copy.deepcopy(sizes.DEVICES)
    table["pe_sfdly_1.mn1"][field] = value
    with pytest.raises(sizes.SizeError, match="pe_sfdly_1.mn1"):
        sizes.write_tcl(tmp_path / "sizes.tcl", table)


def test_export_matches_committed_view(tmp_path):
    out = netlist.export("pe_sfdly_1", tmp_path)
    assert out.read_text() == (ROOT / "views" / "cdl" / "pe_sfdly_1.cdl").read_text()


def test_missing_entry_stops_the_export(tmp_path):
    table = copy.deepcopy(sizes.DEVICES)
    del table["pe_sfdly_1.mn1"]
    with pytest.raises(netlist.NetlistError, match="pe_sfdly_1.mn1"):
        netlist.export("pe_sfdly_1", tmp_path, table)
