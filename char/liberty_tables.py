# ============================================================================
# liberty_tables.py    Dumps Liberty units, pins and delay tables for Tcl
# ============================================================================

import math
import re
import sys
import warnings

from liberty.parser import parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, WithUnit

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TIME_UNITS = {"1ps": (1, -12), "10ps": (10, -12), "100ps": (100, -12), "1ns": (1, -9)}
EXPONENTS = {"m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DELAYS = ("cell_rise", "cell_fall")


def fail(reason):
    sys.exit(f"{sys.argv[1]}: {reason}")


def text(value):
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value.value if isinstance(value, EscapedString) else str(value)


def number(value, where):
    value = text(value).strip()
    if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
        fail(f"{where}: '{value}' is not a number")
    return float(value)


def simple(group, where):
    found = {}
    for attribute in group.attributes:
        if not isinstance(attribute.value, list):
            if attribute.name in found:
                fail(f"{where} has {attribute.name} twice")
            found[attribute.name] = text(attribute.value)
    return found


# Rows of numbers of a complex attribute, none when it is absent
def rows(group, name, where):
    found = [a.value for a in group.attributes if a.name == name and isinstance(a.value, list)]
    if len(found) > 1:
        fail(f"{where} has {len(found)} {name} attributes")
    strings = [text(row).replace("\\\n", "") for row in (found[0] if found else [])]
    return [[number(field, f"{where}, {name}") for field in row.split(",")] for row in strings]


# Own index_1 and index_2 of a table take precedence over its template's
def table(group, templates, where):
    where = f"{group.group_name} of {where}"
    template = templates.get(text(group.args[0]) if group.args else "")
    if template is None:
        fail(f"{where} names no lu_table_template of the library")
    if tuple(simple(template, where).get(f"variable_{n}") for n in (1, 2)) != VARIABLES:
        fail(f"the template of {where} does not have the variables {', '.join(VARIABLES)}")

    index_1 = rows(group, "index_1", where) or rows(template, "index_1", where)
    index_2 = rows(group, "index_2", where) or rows(template, "index_2", where)
    values = rows(group, "values", where)
    if len(index_1) != 1 or len(index_2) != 1:
        fail(f"{where} has no index_1 or index_2 of one string")
    if len(values) != len(index_1[0]):
        fail(f"{where} has {len(values)} rows, but index_1 has {len(index_1[0])} values")
    for row, entries in enumerate(values):
        if len(entries) != len(index_2[0]):
            fail(f"{where} has {len(entries)} values in row {row},"
                 f" but index_2 has {len(index_2[0])}")
    return {"index_1": index_1[0], "index_2": index_2[0], "values": values}


def cell_tables(cell, templates):
    name = text(cell.args[0])
    pins, arcs = {}, []
    for pin in cell.get_groups("pin"):
        names = [text(arg) for arg in pin.args]
        where = f"{name} pin {', '.join(names)}"
        for pin_name in names:
            if pin_name in pins:
                fail(f"{name} has pin {pin_name} twice")
            pins[pin_name] = simple(pin, where)

        for timing in pin.get_groups("timing"):
            attributes = simple(timing, f"timing of {where}")
            related_pins = attributes.get("related_pin", "").split()
            delays = [group for group in timing.groups if group.group_name in DELAYS]
            tables = {group.group_name: table(group, templates, where) for group in delays}
            if not related_pins or len(tables) != len(delays):
                fail(f"timing of {where} has no related_pin or a table twice")
            for related in related_pins:
                for pin_name in names:
                    if any((arc["related"], arc["pin"]) == (related, pin_name) for arc in arcs):
                        fail(f"{name} has a second timing group for ({related} => {pin_name})")
                    arcs.append({"related": related, "pin": pin_name, "tables": tables,
                                 "timing_type": attributes.get("timing_type", "combinational")})

    leakage = [simple(group, f"leakage_power of {name}")
               for group in cell.get_groups("leakage_power")]
    return {"pins": pins, "leakage": leakage, "arcs": arcs}


# Each unit as {multiplier exponent}, so that Tcl converts units exactly
def units(library):
    top = simple(library, "the library")
    if top.get("time_unit") not in TIME_UNITS:
        fail(f"time_unit '{top.get('time_unit')}' is not one of"
             f" {', '.join(TIME_UNITS)}")
    found = {"time": TIME_UNITS[top["time_unit"]]}

    load = [a.value for a in library.attributes if a.name == "capacitive_load_unit"]
    load = " ".join(map(text, load[0])).lower() if len(load) == 1 else ""
    if not re.fullmatch(r"\d+\.?\d* [pf]f", load) or float(load.split()[0]) == 0:
        fail("there is no capacitive_load_unit of a number of pf or ff")
    found["capacitance"] = (load.split()[0], EXPONENTS[load[-2]])

    if "leakage_power_unit" in top:
        power = re.fullmatch(r"(1|10|100)([munp])W", top["leakage_power_unit"])
        if not power:
            fail(f"leakage_power_unit '{top['leakage_power_unit']}' is not understood")
        found["power"] = (power[1], EXPONENTS[power[2]])
    return found


def tcl(value):
    if isinstance(value, dict):
        value = [item for pair in value.items() for item in pair]
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(map(tcl, value)) + "}"
    value = repr(value) if isinstance(value, float) else str(value)
    if re.search(r"[{}\\]", value):
        fail(f"'{value}' holds a brace or a backslash")
    return value if re.fullmatch(r"[\w.+-]+", value) else "{" + value + "}"


def parse(path):
    try:
        with open(path) as file:
            source = file.read()
    except (OSError, UnicodeDecodeError):
        fail("cannot be read")

    # The reader takes # and // as line comments and lets an unclosed
    # comment or string run to the end of the file, so these are refused
    # first. Python's float() would read 1_0 as 10.
    blank = re.sub(r'"[^"]*"|/\*.*?\*/', lambda match: re.sub(r"[^\n]", " ", match[0]),
                   source, flags=re.S)
    if not blank.strip():
        fail("the file holds no Liberty")
    stray = re.search(r'"|/\*|#|//|(?<![\w.])[-+]?\d[\d.]*_', blank)
    if stray:
        line = blank.count("\n", 0, stray.start()) + 1
        reasons = {'"': "a string is not closed", "/*": "a comment is not closed"}
        reason = reasons.get(stray[0], f"'{stray[0]}' is neither Liberty nor a number")
        sys.exit(f"{path}:{line}: {reason}")

    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            groups = parse_multi_liberty(source)
        except Exception as error:
            cause = getattr(error, "e", error)
            where = f"{path}:{error.line_num + 1}" if hasattr(error, "line_num") else path
            if isinstance(cause, UnexpectedEndOfFile) or getattr(cause, "actual", "") is None:
                sys.exit(f"{where}: the file ends inside a group or statement,"
                         " so the braces are unbalanced")
            if isinstance(cause, UnexpectedToken):
                sys.exit(f"{where}: found '{''.join(cause.actual)}'"
                         f" where {''.join(cause.expected)} is expected")
            sys.exit(f"{where}: {cause}")
    names = [group.group_name for group in groups]
    if names != ["library"]:
        fail(f"the top-level groups are {', '.join(names)}, not one library")
    return groups[0]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: liberty_tables.py LIBERTY")
    library = parse(sys.argv[1])
    templates = {text(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}
    cells = {}
    for cell in library.get_groups("cell"):
        if not cell.args or text(cell.args[0]) in cells:
            fail("a cell has no name or comes twice")
        cells[text(cell.args[0])] = cell_tables(cell, templates)
    print(f"units {tcl(units(library))} cells {tcl(cells)}")


if __name__ == "__main__":
    main()
