import shutil
import subprocess

from conftest import ROOT
from itera import cells, kit


def test_openroad_reads_the_library_cleanly(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    tech = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    library = ROOT / "lef" / "itera_core.lef"

    # the technology LEF and the library alone, as a user reads them
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {{{path}}}\n" for path in (tech, library)) +
                      "foreach lib [[ord::get_db] getLibs] {\n"
                      "  foreach master [$lib getMasters] { puts \"MASTER [$master getName] [$master getType]\" }\n"
                      "}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines()
                  if "[WARNING" in line or "[ERROR" in line or line.startswith("Error")]
    assert result.returncode == 0 and not complaints, output

    masters = dict(line.split()[1:] for line in output.splitlines() if line.startswith("MASTER "))
    assert sorted(masters) == sorted(cells.batch("core")), output
    assert masters["it_fill"] == "CORE_SPACER" and masters["it_tap"] == "CORE_WELLTAP"
