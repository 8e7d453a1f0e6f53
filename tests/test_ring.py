import pytest

from itera import IteraError, ring
from itera.bench import levels, ring as bench


@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg", "kit"])
def test_a_ring_has_its_stages_and_reads_back(name):
    chosen = ring.style(name)
    text = ring.verilog(chosen, 9)
    assert ring.check(text, chosen) == 9
    assert text.count(f" {chosen.stage.carry[0]} ") == 9 and text.count(f" {chosen.stage.invert[0]} ") == 9
    schematic = ring.cdl(chosen, 9)
    assert schematic.splitlines()[1] == f".SUBCKT ring_{name}_9 {' '.join(ring.ports(chosen))}"
    assert schematic.count("\nX") == 9 * 2 + 3


def test_the_kit_ring_alone_has_an_enable_on_its_first_nand():
    assert ring.ports(ring.style("kit")) == ("EN", "OUT", "VDD", "VSS")
    assert ring.ports(ring.style("it_fa21")) == ring.ports(ring.style("it_fa20tg")) == ("OUT", "VDD", "VSS")
    text = ring.verilog(ring.style("kit"), 3)
    assert "module ring_kit_3 (EN, OUT);" in text and "  input EN;" in text
    assert "sg13g2_nand2_1 u_invert_0 (.A(carry_0), .B(EN), .Y(ring_1));" in text
    assert "sg13g2_nand2_1 u_invert_1 (.A(carry_1), .B(one), .Y(ring_2));" in text
    schematic = ring.cdl(ring.style("kit"), 3)
    assert "*.PININFO EN:I OUT:O VDD:B VSS:B" in schematic.splitlines()
    assert "Xu_invert_0 ring_1 carry_0 EN VDD VSS sg13g2_nand2_1" in schematic.splitlines()


@pytest.mark.parametrize("edit, words", [
    (("(.A(carry_1), .B(one)", "(.A(carry_1), .B(EN)"), "EN drives u_invert_0, u_invert_1, not u_invert_0 alone"),
    (("(.A(carry_0), .B(EN)", "(.A(carry_0), .B(one)"), "EN drives no cell, not u_invert_0 alone"),
    (("  input EN;\n", ""), "has no input EN"),
    (("(.A(carry_0), .B(EN)", "(.A(carry_0), .B(zero)"), "EN drives no cell, not u_invert_0 alone")])
def test_a_kit_ring_whose_enable_is_moved_or_lost_is_refused(edit, words):
    chosen = ring.style("kit")
    text = ring.verilog(chosen, 3)
    assert edit[0] in text
    with pytest.raises(IteraError, match=words):
        ring.check(text.replace(*edit), chosen)


def test_an_enable_in_a_ring_with_none_is_refused():
    chosen = ring.style("it_fa21")
    text = ring.verilog(chosen, 3).replace(".A(one), .B(zero), .CI(ring_0)", ".A(EN), .B(zero), .CI(ring_0)")
    with pytest.raises(IteraError, match="u_carry_0 takes A from EN, not from a tie cell"):
        ring.check(text, chosen)


@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg"])
def test_with_the_ties_each_carry_follows_its_input_and_each_stage_inverts(name):
    chosen = ring.style(name)
    ties = {"one": 1, "zero": 0}
    (carry_cell, carry_pins), (invert_cell, _) = chosen.stage.carry, chosen.stage.invert
    carry_in, carry_out, invert_in, invert_out = bench.edge_pins(chosen)
    carry_logic, invert_logic = levels.function(carry_cell), levels.function(invert_cell)
    for level in (0, 1):
        bits = {pin: ties.get(net, level) for pin, net in carry_pins.items() if pin in carry_logic.inputs}
        carried = carry_logic.functions[carry_out].value(bits)
        assert carried == level, f"{carry_cell} {carry_out} is {carried} with {carry_in} at {level}"
        assert invert_logic.functions[invert_out].value({invert_in: carried}) == 1 - level


def test_our_rings_read_the_liberty_of_their_cells_batches():
    assert ring.batches(ring.style("it_fa21")) == ["core", "logic"]
    assert ring.batches(ring.style("it_fa20tg")) == ["core", "logic", "arith"]


def test_each_stage_closes_on_the_next_and_the_last_on_the_first():
    text = ring.verilog(ring.style("it_fa21"), 3)
    assert "it_inv_1 u_invert_2 (.A(carry_2), .Y(ring_0));" in text
    assert "it_fa21 u_carry_0 (.A(one), .B(zero), .CI(ring_0), .S(sum_0), .CO(carry_0));" in text


@pytest.mark.parametrize("count", [1, 2, 4, 10])
def test_an_even_or_too_short_ring_is_refused(count):
    with pytest.raises(IteraError, match=f"odd number of stages, at least 3, not {count}"):
        ring.stages(count)


def test_a_netlist_with_an_even_count_is_refused_before_any_tool():
    chosen = ring.style("it_fa21")
    lines = ring.verilog(chosen, 5).splitlines()
    text = "\n".join(line for line in lines if "u_carry_4" not in line and "u_invert_4" not in line)
    with pytest.raises(IteraError, match="odd number of stages, at least 3, not 4"):
        ring.check(text, chosen)


@pytest.mark.parametrize("name, cut", [("it_fa21", ".A(one)"), ("it_fa21", ".B(zero)"), ("it_fa20tg", ".A(one)"),
                                       ("it_fa20tg", ".B(zero)"), ("kit", ".B(one)"), ("kit", ".B(zero)")])
def test_a_stage_with_an_open_constant_input_is_refused(name, cut):
    chosen = ring.style(name)
    text = ring.verilog(chosen, 3).replace(cut, cut.split("(")[0] + "()", 1)
    with pytest.raises(IteraError, match="not from a tie cell"):
        ring.check(text, chosen)


def test_a_constant_from_a_net_no_tie_drives_is_refused():
    chosen = ring.style("it_fa21")
    text = ring.verilog(chosen, 3).replace("it_tiehi u_one (.HI(one));", "it_buf_2 u_fake (.A(zero), .X(one));")
    with pytest.raises(IteraError, match="u_carry_0 takes A from one, not from a tie cell"):
        ring.check(text, chosen)


def test_an_unknown_style_is_refused():
    with pytest.raises(IteraError, match="no ring style 'nokit'"):
        ring.style("nokit")


@pytest.mark.parametrize("args, words", [(["--adder", "nokit"], "itera: no ring style 'nokit'"),
                                         (["--adder", "it_fa21", "--stages", "8"],
                                          "itera: a ring needs an odd number of stages, at least 3, not 8"),
                                         (["--adder", "kit", "--corner", "nokit"], "itera: no corner 'nokit'")])
def test_the_command_refuses_a_bad_ring_in_one_line(built, args, words):
    from conftest import itera, snapshot
    before = snapshot(built)
    result = itera(["ro", *args], built)
    assert result.returncode == 1 and result.stderr.startswith(words) and len(result.stderr.splitlines()) == 1
    assert snapshot(built) == before


def test_the_command_refuses_to_start_without_its_tools(built):
    import os
    from conftest import itera
    environment = dict(os.environ, PATH="/usr/bin:/bin")
    result = itera(["ro", "--adder", "kit"], built, env=environment)
    assert (result.returncode, result.stderr) == (1, "itera: 'openroad' is not on PATH; itera ro needs it\n")
