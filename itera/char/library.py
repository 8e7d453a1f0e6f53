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


def template_name(kind, loads):
    return f"{kind}_7x7" if tuple(loads) == deck.LOADS else f"{kind}_7x7_pass"


def templates(load_sets):
    lines = []
    for loads in sorted(load_sets, key=lambda item: item != deck.LOADS):
        for kind, (group, variable) in TABLES.items():
            lines += [f"  {group} ({template_name(kind, loads)}) {{", f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;", f"    index_1 (\"{numbers(deck.SLEWS)}\");",
                      f"    index_2 (\"{numbers(loads)}\");", "  }"]
    return lines


def table(name, kind, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}    \"{numbers(row)}\"" for row in values)
    return [f"{pad}{name} ({template_name(kind, loads)}) {{", f"{pad}  index_1 (\"{numbers(deck.SLEWS)}\");",
            f"{pad}  index_2 (\"{numbers(loads)}\");", f"{pad}  values ( \\", rows + " \\", f"{pad}  );", f"{pad}}}"]


def cell_group(result):
    """Liberty text of one characterised cell.

    result holds name, ports, area, leakage [(state, pW)], capacitance {pin: pF}, loads {output: loads},
    and arcs {(pin, output): {"rise": tables, "fall": tables}} with delay, slew and energy in ns and pJ."""
    name, cell = result["name"], logic.logic(result["name"])
    leakage = result["leakage"]
    lines = [f"  cell ({name}) {{", f"    area : {result['area']:.4f};",
             f"    cell_leakage_power : {sum(value for _, value in leakage) / len(leakage):.6g};"]
    for state, value in leakage:
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f"      when : \"{logic.when(state)}\";",
                  "    }"]
    for port in result["ports"]:
        if port in cell.outputs:
            loads = result["loads"][port]
            lines += [f"    pin ({port}) {{", "      direction : \"output\";",
                      f"      function : \"{cell.outputs[port]}\";", f"      max_capacitance : {loads[-1]:g};",
                      f"      min_capacitance : {loads[0]:g};"]
            for pin in result["inputs"]:
                arc = result["arcs"].get((pin, port))
                if arc is None:
                    continue
                lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                          f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
                lines += table("cell_rise", "delay", loads, arc["rise"]["delay"], 8)
                lines += table("rise_transition", "delay", loads, arc["rise"]["slew"], 8)
                lines += table("cell_fall", "delay", loads, arc["fall"]["delay"], 8)
                lines += table("fall_transition", "delay", loads, arc["fall"]["slew"], 8)
                lines.append("      }")
            for pin in result["inputs"]:
                arc = result["arcs"].get((pin, port))
                if arc is None:
                    continue
                lines += ["      internal_power () {", f"        related_pin : \"{pin}\";"]
                lines += table("rise_power", "energy", loads, arc["rise"]["energy"], 8)
                lines += table("fall_power", "energy", loads, arc["fall"]["energy"], 8)
                lines.append("      }")
            lines.append("    }")
        elif port in result["inputs"]:
            lines += [f"    pin ({port}) {{", "      direction : \"input\";",
                      f"      capacitance : {result['capacitance'][port]:.6g};",
                      f"      max_transition : {deck.SLEWS[-1]:g};", "    }"]
    lines.append("  }")
    return lines


def write(library_name, chosen, results):
    load_sets = {tuple(loads) for result in results for loads in result["loads"].values()}
    lines = ["/* Generated by python -m itera char; do not edit. */", f"library ({library_name}) {{"]
    lines += UNITS.format(max_slew=deck.SLEWS[-1], lower=deck.LOWER * 100, upper=deck.UPPER * 100,
                          temp=chosen.temp, vdd=chosen.vdd, corner=chosen.name).splitlines()
    lines += templates(load_sets)
    for result in results:
        lines += cell_group(result)
    lines.append("}")
    return "\n".join(lines) + "\n"
