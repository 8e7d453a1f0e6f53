import math
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import IteraError, lef, liberty, verilog
from .cells import load as record_of
from .char import deck
from .kit import LAYERS, root

SLEW = 0.0966           # ns, held by the driven and the pass outputs' indices
LOAD = 0.0078           # pF, each table is read at its smallest load at or above this
DIRECTIONS = ("input", "output")
EDGES = ("rise", "fall")
GENERATOR = "python -m itera char"
DEVICE_MODELS = "cornerMOSlv.lib"   # the cells' sg13_lv_nmos and sg13_lv_pmos
FLAGS = ("dont_touch", "dont_use", "is_filler_cell")

# KIT COMPARISON

# PICTURE
SCALE = 100             # pixels per um
MARGIN = 0.2            # um around the drawing
SHOWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "NWell", "pSD", "prBoundary")
TEXT = 0.22             # um, height of a capital in the pin names
PAD = 0.04              # um, white space around a name
GAP = 0.12              # um, least space between two names
BAR = 1.0               # um, length of the scale bar
BAR_GAP = 0.1           # um from the bottom margin down to the bar
BAR_TEXT = 0.2          # um below the bar for its text, which hangs about that far at this scale
INK, PAPER = (1000, 0), (1000, 1)   # scratch layers for the pin names, outside the kit's map


def energy_styles():
    """The cells whose energy per add the study's energy bench measures."""
    from .bench import energy
    return energy.STYLES


def comparison(cell_name, width, height, area, kit_path):
    """The area table of a cell beside the kit cells that do its job."""
    record = record_of(cell_name)
    lines = [record.kit_note, "",
             row(["Cell", "Width (um)", "Height (um)", "Area (um2)"]), row(["---"] * 4),
             row([cell_name, f"{width:.2f}", f"{height:.2f}", f"{area:.4f}"])]
    total = 0.0
    for name, count in record.kit_cells:
        kit_width, kit_height = lef.size(kit_path, name)
        total += count * kit_width * kit_height
        label = name if count == 1 else f"{count} x {name}"
        lines.append(row([label, f"{kit_width:.2f}", f"{kit_height:.2f}", f"{count * kit_width * kit_height:.4f}"]))
    if len(record.kit_cells) > 1:
        lines.append(row(["Kit cells together", "", "", f"{total:.4f}"]))
    return lines + [""]


# LAYOUT
def read_layout(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise IteraError(f"no layout {gds_path}")
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell_name)
    if top is None:
        raise IteraError(f"{gds_path} has no cell {cell_name}")
    return layout, top


def shapes(layout, top, key):
    index = layout.find_layer(*LAYERS[key])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def outline(layout, top, source):
    """Width and height of the cell's prBoundary in um."""
    box = shapes(layout, top, "prBoundary").bbox().to_dtype(layout.dbu)
    if box.empty():
        raise IteraError(f"{source}: {top.name} has no prBoundary")
    return box.width(), box.height()


def pins(layout, top, source):
    """Each pin name with the Metal1 pin polygon that its label sits on, in label order."""
    found = []
    texts = layout.find_layer(*LAYERS["Metal1.text"])
    shapes_of_pins = shapes(layout, top, "Metal1.pin")
    for shape in ([] if texts is None else top.shapes(texts).each()):
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        under = [polygon for polygon in shapes_of_pins.each() if polygon.inside(point)]
        if not under:
            raise IteraError(f"{source}: the label {shape.text.string} is on no Metal1 pin shape")
        found.append((shape.text.string, point, under[0]))
    return found


# FIGURES
def leakage(cell):
    """Least, greatest and mean leakage in pW over the cell's states."""
    values = [value for _, value in cell.leakage]
    if not values and cell.cell_leakage is not None:
        values = [cell.cell_leakage]
    if not values:
        raise IteraError(f"{cell.name} has no leakage")
    return min(values), max(values), sum(values) / len(values)


def pairs(cell):
    """Input and output pairs joined by timing arcs, outputs first, each in Liberty order."""
    names = list(cell.pins)
    found = {(arc.related, arc.pin) for arc in cell.arcs if "cell_rise" in arc.tables or "cell_fall" in arc.tables}
    return sorted(found, key=lambda pair: (names.index(pair[1]), names.index(pair[0])))


def point(table):
    """Grid indices of the stated entry: slew SLEW and the smallest load at or above LOAD."""
    if table.axes and (table.axes[0] not in liberty.SLEW or table.axes[1] not in liberty.LOAD):
        raise IteraError(f"a {table.kind} table is indexed by {' and '.join(table.axes)}, not input slew and load")
    slews = [index for index, value in enumerate(table.index_1) if math.isclose(value, SLEW, rel_tol=1e-6)]
    loads = [index for index, value in enumerate(table.index_2) if value >= LOAD * (1 - 1e-6)]
    if not slews:
        raise IteraError(f"a {table.kind} table has no input slew of {SLEW * 1e3:g} ps")
    if not loads:
        raise IteraError(f"a {table.kind} table has no load of {LOAD * 1e3:g} fF or more")
    return slews[0], loads[0]


def default(groups, kind, where):
    """The one table of a kind in the groups without when, or None."""
    found = [group.tables[kind] for group in groups if not group.when and kind in group.tables]
    if len(found) > 1:
        raise IteraError(f"{where} has {len(found)} default {kind} tables")
    return found[0] if found else None


def read_entry(cell, corner, related, pin, kind, groups):
    """The stated entry of a default table with the slew and load it sits at, or None if there is no table."""
    where = f"{cell.name} at {corner}, {related} to {pin}"
    table = default(groups, kind, where)
    if table is None:
        return None
    place = point(table)
    return table.at(place), table.where(place)


def arc_rows(cells, corners):
    """Per default arc and output edge: slew, load and each corner's delay, transition and energy."""
    first = cells[corners[0]]
    rows = []
    for related, pin in pairs(first):
        for corner in corners:
            if not [arc for arc in cells[corner].arcs_between(related, pin) if not arc.when]:
                raise IteraError(f"{first.name} at {corner}: {related} to {pin} has no arc without when")
        for edge in EDGES:
            figures, place = {}, None
            for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                values = []
                for corner in corners:
                    groups = cells[corner].power_between if kind.endswith("power") else cells[corner].arcs_between
                    found = read_entry(cells[corner], corner, related, pin, kind, groups(related, pin))
                    if found is None:
                        values.append(None)
                        continue
                    if place is not None and found[1] != place:
                        raise IteraError(f"{first.name}: {kind} of {related} to {pin} at {corner} sits at another "
                                         "slew or load")
                    place = found[1]
                    values.append(found[0])
                figures[kind.replace(f"_{edge}", "").replace(f"{edge}_", "")] = values
            if all(value is None for value in figures["cell"]):
                continue
            for kind in ("cell", "transition"):
                if None in figures[kind]:
                    raise IteraError(f"{first.name}: {related} to {pin} lacks a default {kind} table for the "
                                     f"{edge} edge at some corner")
            rows.append((related, pin, edge, place, figures))
    return rows


# TEXT
def figure(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def row(items):
    return "| " + " | ".join(item.replace("|", "\\|") for item in items) + " |"


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def thresholds(library):
    keys = ("input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise")
    values = [library.root.attributes.get(key) for key in keys]
    if None in values:
        raise IteraError(f"{library.source} lacks one of {', '.join(keys)}")
    return (f"Delay is taken from {values[0]}% of the input swing to {values[1]}% of the output swing, and "
            f"transition from {values[2]}% to {values[3]}% of the output swing.")


def model_section(corner, library):
    """The corner file's section of the device models, once its supply and temperature match the Liberty's."""
    chosen = deck.corner(corner)
    if library.voltage is None or library.temperature is None:
        raise IteraError(f"{library.source} has no nom_voltage or nom_temperature")
    if not (math.isclose(library.voltage, chosen.vdd) and math.isclose(library.temperature, chosen.temp)):
        raise IteraError(f"{library.source} is at {library.voltage:g} V and {library.temperature:g} C, but corner "
                         f"{corner} is at {chosen.vdd:g} V and {chosen.temp:g} C")
    sections = [section for models, section in chosen.models if models == DEVICE_MODELS]
    if len(sections) != 1:
        raise IteraError(f"corner {corner} names {len(sections)} sections of {DEVICE_MODELS}, not one")
    return sections[0]


def corner_table(libraries):
    lines = ["## Corners", "",
             "The figures are read from the Liberty of each corner, and Models names the section of the kit's "
             f"{DEVICE_MODELS} that it was characterised with.", "",
             row(["Corner", "Liberty", "Models", "Supply (V)", "Temperature (C)"]), row(["---"] * 5)]
    for corner, library in libraries.items():
        section = model_section(corner, library)
        lines.append(row([corner, library.name, section, f"{library.voltage:.2f}", f"{library.temperature:g}"]))
    return lines + [""]


# PAGES
def page(cell_name, libraries, gds_path, picture_path, kit_path):
    """The datasheet of a cell with a Liberty, as Markdown."""
    if not libraries:
        raise IteraError(f"the datasheet of {cell_name} needs a Liberty")
    corners = list(libraries)
    cells = {corner: library.cell(cell_name) for corner, library in libraries.items()}
    first, library = cells[corners[0]], libraries[corners[0]]
    picture_path = Path(picture_path)
    if not picture_path.is_file():
        raise IteraError(f"no layout picture {picture_path}")
    layout, top = read_layout(gds_path, cell_name)
    width, height = outline(layout, top, gds_path)
    for corner, cell in cells.items():
        if abs(cell.area - width * height) > 1e-4:
            raise IteraError(f"{cell_name} covers {cell.area:g} um2 at {corner} but {width * height:.4f} um2 "
                             f"in {gds_path}")

    pins_in_order = [pin for direction in DIRECTIONS for pin in first.pins.values() if pin.direction == direction]
    inputs = [pin.name for pin in pins_in_order if pin.direction == "input"]
    outputs = [pin.name for pin in pins_in_order if pin.direction == "output"]
    for name in outputs:
        if not first.pins[name].function:
            raise IteraError(f"{cell_name}: output {name} has no function")
    functions = [f"`{name} = {verilog.expression(first.pins[name].function, inputs)}`" for name in outputs]

    names = ", ".join(libraries[corner].name for corner in corners)
    lines = [f"<!-- Generated by {GENERATOR} from {names}, {Path(gds_path).name} and {lef.KIT_LEF.name}; "
             "do not edit. -->",
             f"# {cell_name}", "", f"{record_of(cell_name).description} Function: {join(functions)}.", ""]

    # area
    lines += ["## Area", ""] + comparison(cell_name, width, height, first.area, kit_path)

    lines += corner_table(libraries)

    # pins
    lines += ["## Pins", ""]
    if inputs:
        header = ["Input"] + [f"Capacitance {corner} (fF)" for corner in corners]
        header += [f"Maximum transition {corner} (ns)" for corner in corners]
        lines += [row(header), row(["---"] * len(header))]
    else:
        lines.append("The cell has no input, so it has no maximum input transition.")
    for name in inputs:
        values = [cells[corner].pins[name].capacitance for corner in corners]
        limits = [cells[corner].pins[name].max_transition for corner in corners]
        if None in values or None in limits:
            raise IteraError(f"{cell_name}: input {name} has no capacitance or max_transition at some corner")
        lines.append(row([name] + [figure(value * 1e3, 2) for value in values] +
                         [f"{limit:g}" for limit in limits]))
    lines += ["", row(["Output", "Function"] + [f"Maximum load {corner} (fF)" for corner in corners]),
              row(["---"] * (2 + len(corners)))]
    for name in outputs:
        function = first.pins[name].function
        values = [cells[corner].pins[name].max_capacitance for corner in corners]
        if None in values:
            raise IteraError(f"{cell_name}: output {name} has no max_capacitance at some corner")
        lines.append(row([name, f"`{verilog.expression(function, inputs)}`"] +
                         [figure(value * 1e3, 1) for value in values]))
    lines.append("")

    # timing and energy
    rows = arc_rows(cells, corners)
    passed = bool(record_of(cell_name).passed)
    if rows:
        loads = join([f"{load * 1e3:g} fF" for load in sorted({place[1] for *_, place, _ in rows})])
        reading = f"and load {loads}"
        lines += ["## Timing and energy", "",
                  "The table gives the default arcs, the timing and internal_power groups without `when`. Each "
                  f"table is read at input slew {SLEW * 1e3:g} ps {reading}. {thresholds(library)} The edge is that "
                  "of the output.", ""]
        if any(arc.when for arc in first.arcs):
            lines += ["Beside each default arc the Liberty holds one arc for each side state in which the output "
                      "follows the input, with `when` and `sdf_cond`. The default arc takes the largest delay and, "
                      "apart from it, the largest transition over those states, and the mean of their energies.", ""]
        header = ["Arc", "Edge", "Slew (ps)", "Load (fF)"]
        for quantity, unit in (("Delay", "ps"), ("Transition", "ps"), ("Energy", "fJ")):
            header += [f"{quantity} {corner} ({unit})" for corner in corners]
        lines += [row(header), row(["---"] * len(header))]
        for related, pin, edge, place, figures in rows:
            items = [f"{related} to {pin}", edge, figure(place[0] * 1e3, 1), figure(place[1] * 1e3, 1)]
            items += [figure(None if value is None else value * 1e3, 1) for value in figures["cell"]]
            items += [figure(None if value is None else value * 1e3, 1) for value in figures["transition"]]
            items += [figure(None if value is None else value * 1e3, 2) for value in figures["power"]]
            lines.append(row(items))
        lines.append("")
        notes = []
        if len({pin for _, pin, *_ in rows}) > 1:
            notes.append("An input edge that moves two outputs is one event, and its energy is split evenly over "
                         "the arcs of both outputs.")
        if any(value is not None and value < 0 for *_, figures in rows for value in figures["power"]):
            source = ("The charge comes from the input, which couples into the supply through the capacitance of "
                      "the gates and wires on the rail")
            if passed:
                source += (" and, on pass-gate arcs, charges a node through a pass device that then discharges into "
                           "the supply")
            notes.append("A negative energy means that the event returned more charge to the supply than it drew, "
                         f"beyond leakage and the load. {source}.")
        if cell_name in energy_styles():
            notes.append("The energy per add in a fixture of drivers and loads, beside the kit's own adder, is in "
                         "doc/study.md.")
        if notes:
            lines += [" ".join(notes), ""]

    # leakage
    states = {len(cells[corner].leakage) or 1 for corner in corners}
    counted = (f"Leakage is given over the {join([str(count) for count in sorted(states)])} input states that the "
               "Liberty lists." if inputs else "Leakage is that of the cell's one state.")
    lines += ["## Leakage", "", counted, "",
              row(["Corner", "Least (pW)", "Greatest (pW)", "Mean (pW)"]), row(["---"] * 4)]
    for corner in corners:
        lines.append(row([corner] + [figure(value, 1) for value in leakage(cells[corner])]))
    lines.append("")

    lines += layout_section(cell_name, picture_path)
    return "\n".join(lines)


def plain_page(cell_name, libraries, gds_path, picture_path, kit_path):
    """The datasheet of a tap or filler, from its layout and its Liberty entry, which has no pins."""
    picture_path = Path(picture_path)
    if not picture_path.is_file():
        raise IteraError(f"no layout picture {picture_path}")
    record = record_of(cell_name)
    if not record.purpose:
        raise IteraError(f"{cell_name} is not a cell without logic")
    layout, top = read_layout(gds_path, cell_name)
    width, height = outline(layout, top, gds_path)
    names = [name for name, *_ in pins(layout, top, gds_path)]
    signals = sorted(set(names) - {"VDD", "VSS"})
    if signals:
        raise IteraError(f"{cell_name} has signal pins {', '.join(signals)} but no logic")
    if not libraries:
        raise IteraError(f"the datasheet of {cell_name} needs a Liberty")
    corners = list(libraries)
    cells = {corner: library.cell(cell_name) for corner, library in libraries.items()}
    for corner, cell in cells.items():
        if cell.pins:
            raise IteraError(f"{cell_name} has pins {', '.join(cell.pins)} in {libraries[corner].source}")
        if abs(cell.area - width * height) > 1e-4:
            raise IteraError(f"{cell_name} covers {cell.area:g} um2 at {corner} but {width * height:.4f} um2 "
                             f"in {gds_path}")
    flags = [flag for flag in FLAGS if all(cell.attributes.get(flag) == "true" for cell in cells.values())]
    if "dont_use" not in flags:
        sources = " and ".join(library.source for library in libraries.values())
        raise IteraError(f"{cell_name} is not dont_use in {sources}")

    names_of = ", ".join(libraries[corner].name for corner in corners)
    lines = [f"<!-- Generated by {GENERATOR} from {names_of}, {Path(gds_path).name} and {lef.KIT_LEF.name}; "
             "do not edit. -->",
             f"# {cell_name}", "",
             record.description, ""]
    for paragraph in record.purpose:
        lines += [paragraph, ""]
    lines += [f"Its only pins are the rails {join(sorted(set(names)))}, so it has no input transition, timing or "
              f"energy figures. Its Liberty entry gives its area and leakage and sets {join(flags)}, so that no "
              "synthesis or sizing step picks or changes it.", ""]
    lines += ["## Area", ""] + comparison(cell_name, width, height, width * height, kit_path)
    lines += corner_table(libraries)
    lines += ["## Leakage", "",
              "The cell holds no transistor. Leakage is that of its one state, from an operating point of the "
              "extracted cell.", "",
              row(["Corner", "Least (pW)", "Greatest (pW)", "Mean (pW)"]), row(["---"] * 4)]
    for corner in corners:
        lines.append(row([corner] + [figure(value, 1) for value in leakage(cells[corner])]))
    lines.append("")
    lines += layout_section(cell_name, picture_path)
    return "\n".join(lines)


def layout_section(cell_name, picture_path):
    return ["## Layout", "",
            f"Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD and the cell outline, with each pin's name on "
            f"its Metal1 pin shape. The bar below the cell is {BAR:g} um long.", "",
            f"![{cell_name} layout]({Path(picture_path).name})", ""]


# PICTURE
def placed(layout, top, source):
    """A box in um for each pin name, on its pin shape and clear of the other names."""
    generator = db.TextGenerator.default_generator()
    magnification = TEXT / 0.7          # the default font's capitals are 0.7 um at magnification 1
    step = 0.05
    taken, boxes = [], []
    for name, point, polygon in pins(layout, top, source):
        glyphs = generator.text(name, layout.dbu, magnification)
        extent = glyphs.bbox().to_dtype(layout.dbu).enlarged(PAD, PAD)
        shape = polygon.bbox().to_dtype(layout.dbu)
        start = point.to_dtype(layout.dbu)
        along_y = shape.height() >= shape.width()
        reach = (shape.height() if along_y else shape.width()) / step
        chosen = None
        for count in range(2 * int(reach) + 1):
            shift = (count + 1) // 2 * step * (1 if count % 2 else -1)
            centre = db.DPoint(start.x, start.y + shift) if along_y else db.DPoint(start.x + shift, start.y)
            if not polygon.inside(db.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))):
                continue
            box = extent.moved(centre.x - extent.center().x, centre.y - extent.center().y)
            if not any(box.overlaps(other.enlarged(GAP, GAP)) for other in taken):
                chosen = box
                break
        if chosen is None:
            raise IteraError(f"{source}: no room for the name {name} on its pin shape")
        taken.append(chosen)
        boxes.append((name, chosen, glyphs))
    return boxes


def picture(gds_path, cell_name, png_path):
    gds_path, png_path = Path(gds_path), Path(png_path)
    read_layout(gds_path, cell_name)
    properties = root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        raise IteraError(f"no layer properties {properties}")

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("ruler-color", "#000000")):
        view.set_config(key, value)
    view.load_layout(str(gds_path), True)
    layout = view.active_cellview().layout()
    top = layout.cell(cell_name)
    view.active_cellview().cell = top
    view.load_layer_props(str(properties))

    # visible layers
    shown = {LAYERS[key] for key in SHOWN}
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in shown
            view.set_layer_properties(entry, node)
        entry.next()

    # pin names
    dbu = layout.dbu
    ink, paper = layout.layer(*INK), layout.layer(*PAPER)
    drawing = top.dbbox()
    for name, box, glyphs in placed(layout, top, gds_path):
        top.shapes(paper).insert(box)
        offset = box.center() - glyphs.bbox().to_dtype(dbu).center()
        top.shapes(ink).insert(glyphs.moved(round(offset.x / dbu), round(offset.y / dbu)))

    # scale bar
    left, level = drawing.left + MARGIN, drawing.bottom - MARGIN - BAR_GAP
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = db.DPoint(left, level), db.DPoint(left + BAR, level)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{BAR:g} um"
    view.insert_annotation(ruler)
    for index, colour in ((paper, 0xffffff), (ink, 0x000000)):
        node = lay.LayerPropertiesNode()
        info = layout.get_info(index)
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color, node.frame_color, node.dither_pattern = colour, 0x000000, 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = (drawing + db.DBox(left, level - BAR_TEXT, left + BAR, level)).enlarged(MARGIN, MARGIN)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png_path), round(box.width() * SCALE), round(box.height() * SCALE), 0, 0, 0,
                                 box, False)
    if not png_path.is_file() or os.path.getsize(png_path) == 0:
        raise IteraError(f"KLayout wrote no picture {png_path}")
    return png_path
