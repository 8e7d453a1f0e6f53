from .. import IteraError
from . import deck, logic

UNITS = """  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : {max_slew:g};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {lower:g};
  slew_lower_threshold_pct_rise : {lower:g};
  slew_upper_threshold_pct_fall : {upper:g};
  slew_upper_threshold_pct_rise : {upper:g};
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {corner};
"""

TABLES = {"delay": ("lu_table_template", "input_net_transition"),
          "energy": ("power_lut_template", "input_transition_time")}


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


# Index sets and their name suffixes; the sizes tell the driven and the kit reference grids apart
GRIDS = (("", (deck.SLEWS, deck.LOADS)), ("", (deck.KIT_SLEWS, deck.KIT_LOADS)),
         ("_pass", (deck.PASS_SLEWS, deck.PASS_LOADS)))


def template_name(kind, slews, loads):
    for suffix, grid in GRIDS:
        if grid == (tuple(slews), tuple(loads)):
            return f"{kind}_{len(slews)}x{len(loads)}{suffix}"
    raise IteraError(f"no table template for slews {numbers(slews)} and loads {numbers(loads)}")


def templates(grids):
    lines = []
    for slews, loads in sorted(grids, key=lambda grid: (len(grid[0]), len(grid[1]), grid)):
        for kind, (group, variable) in TABLES.items():
            lines += [f"  {group} ({template_name(kind, slews, loads)}) {{", f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;", f"    index_1 (\"{numbers(slews)}\");",
                      f"    index_2 (\"{numbers(loads)}\");", "  }"]
    return lines


def table(name, kind, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}    \"{numbers(row)}\"" for row in values)
    return [f"{pad}{name} ({template_name(kind, slews, loads)}) {{", f"{pad}  index_1 (\"{numbers(slews)}\");",
            f"{pad}  index_2 (\"{numbers(loads)}\");", f"{pad}  values ( \\", rows + " \\", f"{pad}  );", f"{pad}}}"]


def timing(pin, arc, slews, loads, condition=None):
    lines = ["      timing () {", f"        related_pin : \"{pin}\";"]
    if condition:
        lines.append(f"        sdf_cond : \"{condition['sdf_cond']}\";")
    lines += [f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
    if condition:
        lines.append(f"        when : \"{condition['when']}\";")
    lines += table("cell_rise", "delay", slews, loads, arc["rise"]["delay"], 8)
    lines += table("rise_transition", "delay", slews, loads, arc["rise"]["slew"], 8)
    lines += table("cell_fall", "delay", slews, loads, arc["fall"]["delay"], 8)
    lines += table("fall_transition", "delay", slews, loads, arc["fall"]["slew"], 8)
    return lines + ["      }"]


def power(pin, arc, slews, loads, condition=None):
    lines = ["      internal_power () {", f"        related_pin : \"{pin}\";"]
    if condition:
        lines.append(f"        when : \"{condition['when']}\";")
    lines += table("rise_power", "energy", slews, loads, arc["rise"]["energy"], 8)
    lines += table("fall_power", "energy", slews, loads, arc["fall"]["energy"], 8)
    return lines + ["      }"]


# PHYSICAL CELLS
# Written as the kit writes sg13g2_fill_1. Of these attributes OpenSTA's Liberty reader (LibertyReader.cc,
# readCellAttributes) keeps area, cell_footprint, cell_leakage_power and dont_use, and passes over dont_touch and
# is_filler_cell without a warning. OpenROAD's tapcell takes its master by name, and its placer tells taps and
# fillers apart by their LEF class (CORE WELLTAP, CORE SPACER), so no Liberty attribute marks a tap for either.
FOOTPRINTS = {"spacer": "fill", "welltap": "tap"}


def bare_group(result):
    """Liberty text of a tap or filler: area, footprint, leakage and the flags that keep tools from using it."""
    name, role, leakage = result["name"], result["role"], result["leakage"]
    if role not in FOOTPRINTS:
        raise IteraError(f"{name} is a {role} cell, not a tap or filler")
    if len(leakage) != 1:
        raise IteraError(f"{name} has {len(leakage)} leakage states, not the one of a cell without inputs")
    # ngspice gives the supply current of a netlist without a transistor as -0, which is written as 0
    lines = [f"  cell ({name}) {{", f"    area : {result['area']:.4f};",
             f"    cell_footprint : \"{FOOTPRINTS[role]}\";",
             f"    cell_leakage_power : {leakage[0][1] + 0.0:.6g};", "    dont_touch : true;", "    dont_use : true;"]
    if role == "spacer":
        lines.append("    is_filler_cell : true;")
    return lines + ["  }"]


def cell_group(result):
    """Liberty text of one characterised cell.

    result holds name, ports, area, leakage [(state, pW)], capacitance {pin: pF}, slews, loads {output: loads},
    and arcs {(pin, output): arc}. An arc holds sense, the default "rise" and "fall" tables (delay, slew and
    energy in ns and pJ) and "states", one arc a side state with its when, sdf_cond and sense."""
    name, cell = result["name"], logic.of(result["name"], tuple(result["ports"]))
    leakage, slews = result["leakage"], result["slews"]
    lines = [f"  cell ({name}) {{", f"    area : {result['area']:.4f};",
             f"    cell_leakage_power : {sum(value for _, value in leakage) / len(leakage):.6g};"]
    # A cell with no input has one state, which cell_leakage_power holds
    for state, value in leakage:
        if state:
            lines += ["    leakage_power () {", f"      value : {value:.6g};", f"      when : \"{logic.when(state)}\";",
                      "    }"]
    for port in result["ports"]:
        if port in cell.outputs:
            loads = result["loads"][port]
            lines += [f"    pin ({port}) {{", "      direction : \"output\";",
                      f"      function : \"{cell.texts[port]}\";", f"      max_capacitance : {loads[-1]:g};",
                      f"      min_capacitance : {loads[0]:g};"]
            arcs = [(pin, result["arcs"][(pin, port)]) for pin in result["inputs"] if (pin, port) in result["arcs"]]
            for pin, arc in arcs:
                lines += timing(pin, arc, slews, loads)
                for condition in arc["states"]:
                    lines += timing(pin, condition, slews, loads, condition)
            for pin, arc in arcs:
                lines += power(pin, arc, slews, loads)
                for condition in arc["states"]:
                    lines += power(pin, condition, slews, loads, condition)
            lines.append("    }")
        elif port in result["inputs"]:
            lines += [f"    pin ({port}) {{", "      direction : \"input\";",
                      f"      capacitance : {result['capacitance'][port]:.6g};",
                      f"      max_transition : {slews[-1]:g};", "    }"]
    lines.append("  }")
    return lines


def write(library_name, chosen, results):
    grids = {(tuple(result["slews"]), tuple(loads)) for result in results
             for loads in result.get("loads", {}).values()}
    lines = ["/* Generated by python -m itera char; do not edit. */", f"library ({library_name}) {{"]
    lines += UNITS.format(max_slew=deck.SLEWS[-1], lower=deck.LOWER * 100, upper=deck.UPPER * 100,
                          temp=chosen.temp, vdd=chosen.vdd, corner=chosen.name).splitlines()
    lines += templates(grids)
    for result in results:
        lines += bare_group(result) if "role" in result else cell_group(result)
    lines.append("}")
    return "\n".join(lines) + "\n"
