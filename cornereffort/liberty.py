# ------------------------------------------------------------------------------
# liberty.py    NLDM Liberty writer and per-corner merge
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
from pathlib import Path

from . import store

TABLES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BASE_TEMPLATE = "del_1_7_7"
INDENT        = "    "
WHEN_TEXT     = re.compile(r"[A-Za-z0-9_!&|() ]+")
GROUP         = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
LIBRARY       = re.compile(r'\s*library\s*\(\s*"([^"]+)"\s*\)\s*\{')

PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VPWR", "primary_power",  "VPB"),
    ("VNB",  "pwell",          None),
    ("VPB",  "nwell",          None),
)


class LibertyError(ValueError):
    pass


# ==============================================================================
# Numbers and fields
# ==============================================================================
def number(value):
    return f"{float(value):.10g}"


def vector(values):
    return ", ".join(number(value) for value in values)


def field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where}: no field {key!r}")
    return mapping[key]


def numbers(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise LibertyError(f"{where}: {value!r} is not a number")
    return values


def grid(arc, table, where):
    index_1 = numbers(field(arc, "index_1", where), f"{where} index_1")
    index_2 = numbers(field(arc, "index_2", where), f"{where} index_2")
    values  = field(arc, table, where)
    if not isinstance(values, list) or len(values) != len(index_1):
        raise LibertyError(f"{where} {table}: not {len(index_1)} rows")
    for row in values:
        if len(numbers(row, f"{where} {table}")) != len(index_2):
            raise LibertyError(f"{where} {table}: a row is not {len(index_2)} long")
    return index_1, index_2, values


# ==============================================================================
# Templates
# ==============================================================================
def template_name(rows, columns):
    return f"del_1_{rows}_{columns}"


def sized_template(header, templates, rows, columns):
    # same variables as the kit's 7 by 7 delay template
    base = templates.get(BASE_TEMPLATE)
    if base is None:
        raise LibertyError(f"{header.file}: no lu_table_template {BASE_TEMPLATE}")
    variables = dict(re.findall(r'(variable_[12])\s*:\s*"?(\w+)"?\s*;', base))
    if sorted(variables) != ["variable_1", "variable_2"]:
        raise LibertyError(f"{header.file}: {BASE_TEMPLATE} lacks variable_1 or variable_2")

    pad = INDENT * 2
    return "\n".join([
        f'lu_table_template ("{template_name(rows, columns)}") {{',
        f'{pad}variable_1 : "{variables["variable_1"]}";',
        f'{pad}variable_2 : "{variables["variable_2"]}";',
        f'{pad}index_1("{", ".join(str(point) for point in range(1, rows + 1))}");',
        f'{pad}index_2("{", ".join(str(point) for point in range(1, columns + 1))}");',
        f"{INDENT}}}",
    ])


# ==============================================================================
# Cell group
# ==============================================================================
def pin_capacitance(data, pin, where):
    try:
        written = store.pin_capacitance(data, pin)
    except store.StoreError as error:
        raise LibertyError(f"{where}: {error}") from None
    return written.slews, written.rise, written.fall


def data_arcs(data, cell, where):
    # the data and the cell table must hold exactly the same arcs
    found = {}
    for position, arc in enumerate(field(data, "arcs", where)):
        place = f"{where} arcs[{position}]"
        key   = tuple(field(arc, name, place)
                      for name in ("related_pin", "pin", "timing_type", "when"))
        if key in found:
            raise LibertyError(f"{place}: arc {key[0]}:{key[1]} {key[2]} is listed twice")
        found[key] = arc
    arcs = []
    for arc in cell.arcs:
        key = (arc.related_pin, arc.pin, arc.timing_type, arc.when)
        if key not in found:
            raise LibertyError(f"{where}: no arc {arc.name} {arc.timing_type} when {arc.when}")
        sense = found[key].get("timing_sense")
        if sense != arc.timing_sense:
            raise LibertyError(f"{where}: arc {arc.name} timing_sense is {sense!r}, "
                               f"cells.py has {arc.timing_sense!r}")
        record = found.pop(key)
        for table in TABLES:
            grid(record, table, f"{where} arc {arc.name}")
        arcs.append((arc, record))
    if found:
        extra = ", ".join(f"{key[0]}:{key[1]} {key[2]}" for key in found)
        raise LibertyError(f"{where}: arcs not in the cell table ({extra})")
    return arcs


def timing_lines(arc, record, where, templates, header):
    pad   = INDENT * 3
    lines = [f"{pad}timing () {{",
             f'{pad}{INDENT}related_pin : "{arc.related_pin}";',
             f'{pad}{INDENT}timing_type : "{arc.timing_type}";',
             f'{pad}{INDENT}timing_sense : "{arc.timing_sense}";']
    if arc.when is not None:
        # Liberty and SDF read !, & and | alike, so the condition is written twice as is
        if not WHEN_TEXT.fullmatch(arc.when):
            raise LibertyError(f"{where}: arc {arc.name} when {arc.when!r} is not plain !, &, |")
        lines += [f'{pad}{INDENT}when : "{arc.when}";',
                  f'{pad}{INDENT}sdf_cond : "{arc.when}";']

    for table in TABLES:
        index_1, index_2, values = grid(record, table, f"{where} arc {arc.name}")
        name = template_name(len(index_1), len(index_2))
        if name not in templates:
            templates[name] = sized_template(header, templates, len(index_1), len(index_2))
        rows = f", \\\n{pad}{INDENT * 3}".join(f'"{vector(row)}"' for row in values)
        lines += [f'{pad}{INDENT}{table} ("{name}") {{',
                  f'{pad}{INDENT * 2}index_1("{vector(index_1)}");',
                  f'{pad}{INDENT * 2}index_2("{vector(index_2)}");',
                  f"{pad}{INDENT * 2}values({rows});",
                  f"{pad}{INDENT}}}"]
    lines.append(f"{pad}}}")
    return lines


def cell_text(data, header, cell, templates):
    where = f"cell {cell.name}"
    if field(data, "cell", where) != cell.name:
        raise LibertyError(f"{where}: data holds cell {data['cell']!r}")
    arcs = data_arcs(data, cell, where)
    area = numbers([field(data, "area", where)], f"{where} area")[0]
    pad  = INDENT * 2

    # area and supplies
    lines = [f'cell ("{cell.name}") {{', f"{pad}area : {number(area)};"]
    for name, kind, bias in PG_PINS:
        lines.append(f'{pad}pg_pin ("{name}") {{')
        lines.append(f'{pad}{INDENT}pg_type : "{kind}";')
        if bias:
            lines.append(f'{pad}{INDENT}related_bias_pin : "{bias}";')
        lines.append(f'{pad}{INDENT}voltage_name : "{name}";')
        lines.append(f"{pad}}}")

    # state
    if cell.state:
        variables = ",".join(f'"{name}"' for name in cell.state["variables"])
        lines.append(f"{pad}{cell.state['group']} ({variables}) {{")
        for key, value in cell.state.items():
            if key not in ("group", "variables"):
                lines.append(f'{pad}{INDENT}{key} : "{value}";')
        lines.append(f"{pad}}}")

    # inputs
    for pin in cell.inputs:
        slews, rise, fall = pin_capacitance(data, pin, where)
        last_slews = [slews[-1]] + [record["index_1"][-1] for arc, record in arcs
                                    if arc.related_pin == pin]
        lines.append(f'{pad}pin ("{pin}") {{')
        lines.append(f'{pad}{INDENT}direction : "input";')
        if pin == cell.clock:
            lines.append(f'{pad}{INDENT}clock : "true";')
        lines += [f"{pad}{INDENT}capacitance : {number((rise + fall) / 2)};",
                  f"{pad}{INDENT}rise_capacitance : {number(rise)};",
                  f"{pad}{INDENT}fall_capacitance : {number(fall)};",
                  f"{pad}{INDENT}max_transition : {number(max(last_slews))};",
                  f'{pad}{INDENT}related_power_pin : "VPWR";',
                  f'{pad}{INDENT}related_ground_pin : "VGND";',
                  f"{pad}}}"]

    # outputs
    for pin in cell.outputs:
        own = [(arc, record) for arc, record in arcs if arc.pin == pin]
        if not own:
            raise LibertyError(f"{where}: no arc ends on output {pin}")
        function = field(cell.functions, pin, f"{where} functions")
        loads    = [record["index_2"][-1] for arc, record in own]
        lines += [f'{pad}pin ("{pin}") {{',
                  f'{pad}{INDENT}direction : "output";',
                  f'{pad}{INDENT}function : "{function}";',
                  f"{pad}{INDENT}max_capacitance : {number(max(loads))};",
                  f'{pad}{INDENT}related_power_pin : "VPWR";',
                  f'{pad}{INDENT}related_ground_pin : "VGND";']
        for arc, record in own:
            lines += timing_lines(arc, record, where, templates, header)
        lines.append(f"{pad}}}")

    lines.append(f"{INDENT}}}")
    return "\n".join(lines)


# ==============================================================================
# Library text
# ==============================================================================
def library_text(name, header_items, templates, cells):
    lines = [f'library ("{name}") {{']
    lines += [INDENT + item for item in header_items]
    lines += [INDENT + templates[template] for template in templates]
    for cell in cells:
        lines += ["", INDENT + cell]
    lines += ["", "}", ""]
    return "\n".join(lines)


def header_parts(header):
    # templates found among the statements keep their text but move after them
    items     = ['technology ("cmos");', 'delay_model : "table_lookup";']
    templates = dict(header.templates)
    for statement in header.statements:
        text  = statement.strip()
        match = GROUP.match(text)
        if match and match[1] == "lu_table_template":
            templates.setdefault(match[2], text)
        else:
            items.append(text)
    return items, templates


def cell_library(data, header, cell, corner_name):
    items, templates = header_parts(header)
    text = cell_text(data, header, cell, templates)
    return library_text(f"cornereffort_{corner_name}", items, templates, [text])


# ==============================================================================
# Build from data files
# ==============================================================================
def read_data(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: data file missing") from None
    except (OSError, ValueError) as error:
        raise LibertyError(f"{path}: unreadable data file ({error})") from None


def check_record(path, data, mode, corner, cell, header):
    record = field(data, "record", str(path))
    for key, expected in (("mode", mode), ("corner", corner), ("cell", cell.name)):
        value = field(record, key, f"{path} record")
        if value != expected:
            raise LibertyError(f"{path}: record {key} is {value!r}, expected {expected!r}")
    kit_file = field(record, "kit_file", f"{path} record")
    if Path(kit_file).resolve() != Path(header.file).resolve():
        raise LibertyError(f"{path}: record kit_file is {kit_file}, the corner reads {header.file}")


def build(corner, mode, data_root, out_root, header, cells):
    written = []
    for cell in cells:
        source = Path(data_root) / mode / corner / f"{cell.name}.json"
        data   = read_data(source)
        check_record(source, data, mode, corner, cell, header)
        try:
            text = cell_library(data, header, cell, corner)
        except LibertyError as error:
            raise LibertyError(f"{source}: {error}") from None

        target = Path(out_root) / mode / corner / f"{cell.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        written.append(target)
    return written


# ==============================================================================
# Merge
# ==============================================================================
def split_items(body, path):
    items, depth, start, quoted = [], 0, 0, False
    for position, character in enumerate(body):
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}: unbalanced braces")
            if depth == 0:
                items.append(body[start:position + 1].strip())
                start = position + 1
        elif character == ";" and depth == 0:
            items.append(body[start:position + 1].strip())
            start = position + 1
    if depth or quoted or body[start:].strip():
        raise LibertyError(f"{path}: unterminated statement at the end of the library")
    return items


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: unreadable library ({error})") from None
    match = LIBRARY.match(text)
    end   = text.rfind("}")
    if not match or end < match.end():
        raise LibertyError(f"{path}: no library group")
    if text[end + 1:].strip():
        raise LibertyError(f"{path}: text after the library group")

    header, templates, cells = [], {}, {}
    for item in split_items(text[match.end():end], path):
        group = GROUP.match(item)
        if group and group[1] == "cell":
            cells[group[2]] = item
        elif group and group[1] == "lu_table_template":
            templates[group[2]] = item
        else:
            header.append(item)
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return match[1], header, templates, cells


def merge(paths, out_path):
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError(f"{out_path}: no library to merge")

    first = paths[0]
    name, header, templates, cells = read_library(first)
    owners = {key: first for key in list(templates) + list(cells)}
    for path in paths[1:]:
        other_name, other_header, other_templates, other_cells = read_library(path)
        if (other_name, other_header) != (name, header):
            unshared = sorted(set(header) ^ set(other_header)) or [f"library {other_name}"]
            raise LibertyError(f"{first} and {path}: headers differ "
                               f"({unshared[0].splitlines()[0]})")
        for template, text in other_templates.items():
            if templates.setdefault(template, text) != text:
                raise LibertyError(f"{owners[template]} and {path}: "
                                   f"lu_table_template {template} differs")
            owners.setdefault(template, path)
        for cell, text in other_cells.items():
            if cell in cells:
                raise LibertyError(f"{owners[cell]} and {path}: both hold cell {cell}")
            cells[cell] = text
            owners[cell] = path

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(library_text(name, header, templates,
                                     [cells[cell] for cell in sorted(cells)]))
    return out_path


# ==============================================================================
# Command line
# ==============================================================================
def main(arguments=None):
    parser   = argparse.ArgumentParser(prog="python -m cornereffort.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    merging  = commands.add_parser("merge", help="merge the cell libraries of one corner")
    merging.add_argument("--corner",   required=True)
    merging.add_argument("--mode",     required=True)
    merging.add_argument("--lib-root", type=Path, default=Path("build/lib"))
    options = parser.parse_args(arguments)

    folder = options.lib_root / options.mode / options.corner
    paths  = sorted(folder.glob("*.lib"))
    target = options.lib_root / options.mode / f"cornereffort_{options.corner}.lib"
    if not paths:
        raise SystemExit(f"liberty merge: no .lib file in {folder}")
    try:
        merge(paths, target)
    except LibertyError as error:
        raise SystemExit(f"liberty merge: {error}")
    for path in paths:
        print(f"merged {path} into {target}")


if __name__ == "__main__":
    main()
