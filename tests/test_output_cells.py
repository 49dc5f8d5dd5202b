import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).parent.parent


def netlist_table():
    spec = importlib.util.spec_from_file_location("cells_netlist", ROOT / "rtl" / "cells_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.OUTPUT_CELLS


def cosim_table():
    text = (ROOT / "rtl" / "lapwing_sar_cosim.sp").read_text()
    return {fields[1]: fields[-1] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("Xout_")}


def flow_table():
    text = (ROOT / "flow" / "output_cells.tcl").read_text()
    block = re.search(r"set output_cells \{(.*?)\n\}", text, re.S).group(1)
    words = block.split()
    return {re.sub(r"\[(\d+)\]", r"\1", name): cell for name, cell in zip(words[::2], words[1::2])}


def test_every_output_has_a_cell():
    table = netlist_table()
    assert "PREAMP_ON" in table and "BOOST" in table
    assert all(cell.startswith("sg13g2_buf_") for cell in table.values())


def test_cosim_carries_the_netlist_cells():
    # DOUT and DVALID are read at the bridge in the cosim
    table = netlist_table()
    cosim = cosim_table()
    assert set(cosim) == set(table) - {"DOUT4", "DOUT3", "DOUT2", "DOUT1", "DOUT0", "DVALID"}
    assert all(cosim[pin] == table[pin] for pin in cosim)


def test_flow_keeps_the_netlist_cells():
    assert flow_table() == netlist_table()
