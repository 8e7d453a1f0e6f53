import shutil
import subprocess

from conftest import ROOT
from itera import kit


def test_openroad_reads_the_library_cleanly(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    tech = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    site = ROOT / "lef" / "it_site.lef"
    macros = sorted(path for path in (ROOT / "lef").glob("*.lef") if path != site)

    # The site goes ahead of the macros, because a macro naming an unread site draws ODB-0186.
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {{{path}}}\n" for path in (tech, site, *macros)) +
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
    assert sorted(masters) == sorted(path.stem for path in macros), output
    assert masters["it_fill"] == "CORE_SPACER" and masters["it_tap"] == "CORE_WELLTAP"
