from pathlib import Path

from tarseq import benchrun

NETLIST = """* cells
.subckt tarseq_msb_sources D0 VBN AVSS
X0 D0 VBN AVSS AVSS sg13_hv_nmos ad=0.459p pd=3.38u as=0.459p ps=3.38u w=1.35u l=3.93u
X1 AVSS AVSS AVSS AVSS sg13_hv_nmos ad=0.459p pd=3.38u as=0 ps=0 w=1.35u l=3.93u
X2 avss AVSS Avss AVSS sg13_hv_nmos w=1.35u
+ l=3.93u
R0 AVSS AVSS 1
X3 AVSS AVSS AVSS AVSS tarseq_other
.ends
"""


def test_idle_devices_are_left_out_and_nothing_else(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = benchrun.active_netlist(source, tmp_path / "out.spice").read_text()
    lines = text.splitlines()
    assert "2 MOS devices" in lines[0]
    assert lines[2:] == [line for line in NETLIST.splitlines()
                         if not line.startswith(("X1 ", "X2 ", "+ l=3.93u"))]


def test_a_mismatch_header_keeps_the_netlist_whole(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.temp 27\n")
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    assert benchrun.without_idle(tmp_path, str(header), str(source)) == str(source)
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n")
    kept = Path(benchrun.without_idle(tmp_path, str(header), str(source)))
    assert kept == tmp_path / "cells_active.spice" and "X1 " not in kept.read_text()
