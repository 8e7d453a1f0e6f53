import re
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from itera import kit

sys.path.insert(0, str(ROOT / "flow"))
import stream  # noqa: E402

FLOW = ROOT / "flow" / "core"


def row_cells():
    library = tomllib.loads((ROOT / "signoff" / "core.toml").read_text())["library"]
    return set(library["cells"])


def placed(netlist, script):
    """Cells that the block holds: the netlist's instances and the masters that the script places itself."""
    used = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", netlist, re.M)) - {"module", "input", "output", "wire"}
    used |= set(re.findall(r"-tapcell_master\s+(\w+)", script))
    for line in re.findall(r"^filler_placement\s+(.+)$", script, re.M):
        used |= set(line.split())
    return used


def missing(netlist, script):
    return sorted(row_cells() - placed(netlist, script))


def test_the_block_uses_every_row_cell():
    assert missing((FLOW / "core_block.v").read_text(), (FLOW / "block.tcl").read_text()) == []


@pytest.mark.parametrize("cell", ["it_xx11", "it_inv_1"])
def test_a_netlist_without_a_row_cell_is_caught(cell):
    netlist = "\n".join(line for line in (FLOW / "core_block.v").read_text().splitlines()
                        if not line.strip().startswith(f"{cell} "))
    assert missing(netlist, (FLOW / "block.tcl").read_text()) == [cell]


def test_a_script_without_taps_or_filler_is_caught():
    script = (FLOW / "block.tcl").read_text()
    assert missing((FLOW / "core_block.v").read_text(), script.replace("-tapcell_master it_tap", "")) == ["it_tap"]
    assert missing((FLOW / "core_block.v").read_text(), script.replace("filler_placement it_fill", "")) == ["it_fill"]


# STREAM
def stream_args(tmp_path, cells_gds):
    tech = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    layer_map = kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    definition = ROOT / "build" / "block" / "core" / "core_block.def"
    assert definition.is_file(), f"no {definition}; run make block first"
    lefs = [tech, ROOT / "build" / "lef" / "itera_core.lef"]
    return definition, lefs, layer_map, cells_gds, "core_block", tmp_path / "block.gds"


def test_stream_refuses_a_missing_file_or_cell(tmp_path):
    with pytest.raises(SystemExit, match="stream: no file .*none.gds"):
        stream.stream(*stream_args(tmp_path, tmp_path / "none.gds"))
    layout = db.Layout()
    layout.create_cell("it_inv_1")
    partial = tmp_path / "partial.gds"
    layout.write(str(partial))
    with pytest.raises(SystemExit, match="stream: no layout for it_fa21, it_fill, it_inv_1, it_tap, it_xx11"):
        stream.stream(*stream_args(tmp_path, partial))
    assert not (tmp_path / "block.gds").exists()
