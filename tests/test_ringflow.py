import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from itera import kit, ring

RESULTS = (".odb", ".def", ".gds", ".spef", ".routed.v", ".lef")


def fake_openroad(tmp_path, body="exit 0"):
    """An openroad on PATH that leaves a mark when it is started."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "openroad"
    script.write_text(f"#!/bin/sh\ntouch {tmp_path / 'openroad.ran'}\n{body}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PYTHONPATH=str(ROOT))


def ringflow(tmp_path, environment, *args):
    return subprocess.run([sys.executable, "-m", "itera.ringflow", *args], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def planted(tmp_path, name, netlist):
    """A ring folder holding the given netlist and a previous run's results."""
    folder = tmp_path / "build" / "ring" / name
    folder.mkdir(parents=True)
    top = f"ring_{name}_9"
    (folder / f"{top}.v").write_text(netlist)
    for suffix in RESULTS:
        (folder / f"{top}{suffix}").write_text("previous run\n")
    return folder, top


def left(folder, top):
    return [suffix for suffix in RESULTS if (folder / f"{top}{suffix}").exists()]


# REFUSED BEFORE OPENROAD
def without_last_stage(chosen, count):
    last = count - 1
    return "\n".join(line for line in ring.verilog(chosen, count).splitlines()
                     if f"u_carry_{last} " not in line and f"u_invert_{last} " not in line)


@pytest.mark.parametrize("netlist, says", [
    (without_last_stage(ring.style("it_fa21"), 9), "a ring needs an odd number of stages, at least 3, not 8"),
    (ring.verilog(ring.style("it_fa21"), 9).replace(".A(one)", ".A()", 1),
     "u_carry_0 takes A from nothing, not from a tie cell"),
    (ring.verilog(ring.style("it_fa21"), 7), "holds 7 stages, not 9"),
])
def test_a_bad_netlist_is_refused_before_openroad_starts(tmp_path, netlist, says):
    environment = fake_openroad(tmp_path)
    folder, top = planted(tmp_path, "it_fa21", netlist)
    result = ringflow(tmp_path, environment, "layout", "--adder", "it_fa21", "--stages", "9")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and says in result.stderr, result.stderr
    assert not (tmp_path / "openroad.ran").exists()
    assert left(folder, top) == []


def test_a_kit_stage_with_an_open_constant_is_refused_before_openroad_starts(tmp_path):
    environment = fake_openroad(tmp_path)
    netlist = ring.verilog(ring.style("kit"), 9).replace(".B(one)", ".B()", 1)
    folder, top = planted(tmp_path, "kit", netlist)
    result = ringflow(tmp_path, environment, "layout", "--adder", "kit")
    assert result.returncode == 1
    assert result.stderr == (f"itera: build/ring/kit/{top}.v: u_invert_1 takes B from nothing, not from a tie "
                             "cell\n")
    assert not (tmp_path / "openroad.ran").exists()


def test_a_failed_openroad_run_leaves_nothing_to_judge(tmp_path):
    # The kit ring, whose views all come from the kit, so no build is needed.
    body = 'for suffix in odb def spef routed.v; do echo partial > "$OUT/$TOP.$suffix"; done\n' \
           'echo "block: detailed routing left 1 violation"\nexit 1'
    environment = fake_openroad(tmp_path, body)
    assert ringflow(tmp_path, environment, "netlist", "--adder", "kit").returncode == 0
    folder = tmp_path / "build" / "ring" / "kit"
    for suffix in (".gds", ".lef"):
        (folder / f"ring_kit_9{suffix}").write_text("previous run\n")
    result = ringflow(tmp_path, environment, "layout", "--adder", "kit")
    assert result.returncode == 1 and (tmp_path / "openroad.ran").exists()
    assert result.stderr == "itera: OpenROAD failed on ring_kit_9: block: detailed routing left 1 violation\n"
    assert left(folder, "ring_kit_9") == []


def test_an_even_count_writes_no_netlist(tmp_path):
    result = ringflow(tmp_path, dict(os.environ, PYTHONPATH=str(ROOT)), "netlist", "--adder", "kit", "--stages", "10")
    assert result.returncode == 1
    assert result.stderr == "itera: a ring needs an odd number of stages, at least 3, not 10\n"
    assert not (tmp_path / "build" / "ring").exists()


# MAKE RING
def test_make_ring_removes_the_previous_results_first():
    result = subprocess.run(["make", "-n", "ring", "STYLE=kit"], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    order = ["rm -f build/ring/kit/ring_kit_9.odb", "-m itera.ringflow netlist --adder kit",
             "-m itera.ringflow layout --adder kit"]
    assert [text.index(step) for step in order] == sorted(text.index(step) for step in order), text
    removed = text[text.index("rm -f"):].splitlines()[0]
    assert all(f"build/ring/kit/ring_kit_9{suffix}" in removed.split() for suffix in RESULTS), removed


def test_make_rings_builds_both_styles():
    result = subprocess.run(["make", "-n", "rings"], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"itera.ringflow layout --adder (\w+)", result.stdout) == ["it_fa21", "it_fa20tg", "kit"]


# PLATFORM
@pytest.mark.itera
def test_an_unknown_platform_configuration_fails_in_one_line(tmp_path):
    environment = dict(os.environ, TECH_LEF="none", LEFS="none", LIBERTY="none", NETLIST="none", TOP="none",
                       OUT=str(tmp_path), UTILIZATION="80", PLATFORM_CONFIG="nokit")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "platform" / "block.tcl")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert [line for line in result.stdout.splitlines() if line.startswith("block:")] == [
        f"block: no platform configuration {ROOT / 'flow' / 'platform' / 'config_nokit.tcl'}"]


# ROUTED RINGS
# What make rings wrote into build/ring
def routed(name):
    folder = ROOT / "build" / "ring" / name
    top = f"ring_{name}_9"
    assert (folder / f"{top}.def").is_file(), f"no {folder / top}.def; run make rings first"
    return folder, top


def components(definition):
    section = definition[definition.index("\nCOMPONENTS"):definition.index("\nEND COMPONENTS")]
    return re.findall(r"^\s*- (\S+) (\S+)", section, re.M)


@pytest.mark.itera
def test_the_kit_ring_stands_on_the_kit_rows_with_kit_filler_and_no_tap():
    folder, top = routed("kit")
    definition = (folder / f"{top}.def").read_text()
    masters = {master for _, master in components(definition)}
    netlist = {cell for cell, *_ in ring.INSTANCE.findall((folder / f"{top}.v").read_text())} - {"module"}
    assert masters - netlist == {"sg13g2_fill_1", "sg13g2_fill_2"}
    assert set(re.findall(r"^ROW \S+ (\S+)", definition, re.M)) == {"CoreSite"}
    assert set(re.findall(r"Metal1 (\d+) \+ SHAPE FOLLOWPIN", definition)) == {"440"}


@pytest.mark.itera
def test_our_ring_stands_on_our_rows_with_taps_at_the_row_ends():
    folder, top = routed("it_fa21")
    definition = (folder / f"{top}.def").read_text()
    rows = re.findall(r"^ROW \S+ (\S+)", definition, re.M)
    assert set(rows) == {"itSite"}
    placed = [master for _, master in components(definition)]
    assert placed.count("it_tap") == 2 * len(rows)
    assert set(re.findall(r"Metal1 (\d+) \+ SHAPE FOLLOWPIN", definition)) == {"480"}


@pytest.mark.itera
@pytest.mark.parametrize("name", ["it_fa21", "kit"])
def test_the_parasitics_and_routed_netlist_name_every_ring_node(name):
    folder, top = routed(name)
    spef = (folder / f"{top}.spef").read_text()
    nets = set(re.findall(r"^\*\d+ (\S+)$", spef, re.M))
    assert {f"ring_{index}" for index in range(9)} | {"OUT"} <= nets
    routed_netlist = (folder / f"{top}.routed.v").read_text()
    chosen = ring.style(name)
    assert routed_netlist.count(f" {chosen.stage.carry[0]} ") == 9
    assert not re.search(r"^\s*(it_tap|it_fill|sg13g2_fill_\d)\s", routed_netlist, re.M)


@pytest.mark.itera
@pytest.mark.parametrize("name", ["it_fa21", "kit"])
def test_openroad_reads_the_ring_abstract_as_a_block(tmp_path, name):
    folder, top = routed(name)
    tech = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {{{tech}}}\nread_lef {{{folder / top}.lef}}\n"
                      f"set master [[ord::get_db] findMaster {top}]\n"
                      "puts \"MASTER [$master getType] [$master getWidth] [$master getHeight]\"\n"
                      "foreach term [$master getMTerms] { puts \"TERM [$term getName] [$term getSigType]\" }\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines() if "[WARNING" in line or "[ERROR" in line]
    assert result.returncode == 0 and not complaints, output
    die = re.search(r"^DIEAREA \( 0 0 \) \( (\d+) (\d+) \)", (folder / f"{top}.def").read_text(), re.M)
    assert f"MASTER BLOCK {die.group(1)} {die.group(2)}" in output
    terms = dict(line.split()[1:] for line in output.splitlines() if line.startswith("TERM "))
    kinds = {"EN": "SIGNAL", "OUT": "SIGNAL", "VDD": "POWER", "VSS": "GROUND"}
    assert terms == {port: kinds[port] for port in ring.ports(ring.style(name))}
    assert (folder / f"{top}.lef").read_text().splitlines()[0] == "# Generated by python -m itera.ringflow; do not edit."
