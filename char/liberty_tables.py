# ============================================================================
# liberty_tables.py    Liberty tables and Verilog delays for Tcl
# ============================================================================

import math
import re
import sys
import warnings

from liberty.parser import parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, WithUnit

NUMBER     = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME       = r"[A-Za-z_][A-Za-z0-9_$]*"
DIRECTION  = r"\b(?:input|output|inout)\b"
PORTS      = re.compile(rf"({DIRECTION})\s+(?:wire\s+)?({NAME}(?:\s*,\s*(?!{DIRECTION}){NAME})*)")
TIMESCALE  = r"(1|10|100)\s*(s|ms|us|ns|ps|fs)\b"
TIME_UNITS = {"1ps": (1, -12), "10ps": (10, -12), "100ps": (100, -12), "1ns": (1, -9)}
EXPONENTS  = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
VARIABLES  = ("input_net_transition", "total_output_net_capacitance")
DELAYS     = ("cell_rise", "cell_fall")
BOUNDS     = ("constrained_pin_transition", "related_pin_transition")
LIMITS     = ("rise_constraint", "fall_constraint")
EDGES      = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS     = {"setup_rising": ("$setup", "posedge"), "setup_falling": ("$setup", "negedge"),
              "hold_rising": ("$hold", "posedge"), "hold_falling": ("$hold", "negedge")}
STRAYS     = {'"': "a string is not closed", "/*": "a comment is not closed"}

# Model faults carry their own place, Liberty faults name the file
def need(condition, reason):
    if not condition:
        sys.exit(reason)

def check(condition, reason, line=0):
    need(condition, f"{LIB}{f':{line}' if line else ''}: {reason}")

def read(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except (OSError, UnicodeDecodeError):
        sys.exit(f"cannot read {path}")

def text(value):
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value.value if isinstance(value, EscapedString) else str(value)

# Powers of ten stay integers until the last step, so 1ns to 1ps is exactly 1000
def ratio(unit, target):
    return float(unit[0]) * 10 ** max(unit[1] - target[1], 0) / (10 ** max(target[1] - unit[1], 0) * float(target[0]))

def simple(group, where):
    found = {}
    for attribute in (a for a in group.attributes if not isinstance(a.value, list)):
        check(attribute.name not in found, f"{where} has {attribute.name} twice")
        found[attribute.name] = text(attribute.value)
    return found

def rows(group, name, where):
    found = [a.value for a in group.attributes if a.name == name and isinstance(a.value, list)]
    check(len(found) < 2, f"{where} has {len(found)} {name} attributes")
    fields = [[field.strip() for field in text(row).replace("\\\n", "").split(",")] for row in sum(found, [])]
    for field in (field for row in fields for field in row):
        check(NUMBER.fullmatch(field) and math.isfinite(float(field)), f"{where}, {name}: '{field}' is not a number")
    return [[float(field) for field in row] for row in fields]

# Own index_1 and index_2 of a table take precedence over its template's
def table(group, templates, where, variables=VARIABLES):
    where = f"{group.group_name} of {where}"
    template = templates.get(text(group.args[0]) if group.args else "")
    check(template is not None, f"{where} names no lu_table_template of the library")
    check(tuple(simple(template, where).get(f"variable_{n}") for n in (1, 2)) == variables,
          f"the template of {where} does not have the variables {', '.join(variables)}")
    index_1, index_2 = [rows(group, name, where) or rows(template, name, where) for name in ("index_1", "index_2")]
    values = rows(group, "values", where)
    check(len(index_1) == len(index_2) == 1, f"{where} has no index_1 or index_2 of one string")
    check(len(values) == len(index_1[0]), f"{where} has {len(values)} rows, but index_1 has {len(index_1[0])} values")
    for at, row in enumerate(values):
        check(len(row) == len(index_2[0]),
              f"{where} has {len(row)} values in row {at}, but index_2 has {len(index_2[0])}")
    return {"index_1": index_1[0], "index_2": index_2[0], "values": values}

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------
# Place of the row and column and the entry there, copied, never interpolated.
# A delay table is read at the slew and load, a constraint table at the slew twice.
def entry(cell, arc, name):
    place = f"{name} of {cell} ({arc['related']} => {arc['pin']})"
    need(name in arc["tables"], f"{LIB} has no {place}")
    lut, found = arc["tables"][name], []
    axes = (("slew", "ns", SCALES[0]),) * 2 if name in LIMITS else zip(("slew", "load"), ("ns", "pF"), SCALES)
    for index, (option, unit, scale) in zip(("index_1", "index_2"), axes):
        grid, point = [value * scale for value in lut[index]], float(POINT[option])
        at = [n for n, value in enumerate(grid) if abs(value - point) <= 1e-9 * max(abs(value), point)]
        need(at, f"--{option} {POINT[option]} {unit} is not a value of {index} of {place} in {LIB}:"
             f" {', '.join(map(str, grid))} {unit}. Table entries are copied, never interpolated.")
        found += [grid[at[0]], unit, at[0]]
    return "index_1 %.10g %s (row %d), index_2 %.10g %s (column %d)" % tuple(found), lut["values"][found[2]][found[5]]

# Path, note and new text in hex of a model, the text empty when the model stays
def model(path):
    source = read(path)
    code = re.sub(r"/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*", " ", source)
    modules = list(re.finditer(rf"\bmodule\s+({NAME})", code))
    need(len(modules) == 1, f"{path} holds {len(modules)} modules, not one")
    cell = modules[0][1]
    need(cell in cells, f"{path} models {cell}, which {LIB} does not hold")
    arcs = cells[cell]["arcs"]
    if not arcs:
        return [path, f"{path}: {cell} has no timing arcs in {LIB}, model left as it is", ""]

    # Timescale in force at the module, whose precision sets the decimals
    scales = re.findall(rf"`timescale\s+{TIMESCALE}\s*/\s*{TIMESCALE}", code[:modules[0].start()])
    need(scales, f"{path} has no `timescale before module {cell}")
    scale, step = [(multiplier, EXPONENTS[unit[:-1]]) for multiplier, unit in (scales[-1][:2], scales[-1][2:])]
    need(ratio(scale, step) >= 1, f"{path} has a `timescale precision coarser than its unit")
    factor, decimals = ratio(units["time"], scale), round(math.log10(ratio(scale, step)))

    # A port list stops at the next direction keyword, so (input A, output Y) is read right.
    # Edge arcs and timing checks go into the model of a cell with a latch or flip-flop only.
    directions = {port.strip(): direction for direction, ports in PORTS.findall(code) for port in ports.split(",")}
    for arc in arcs:
        label = f"({arc['related']} => {arc['pin']}) of {cell} in {LIB}"
        kind = arc["timing_type"]
        need(kind == "combinational" or cells[cell]["sequential"],
             f"the arc {label} has timing_type {kind}, and only combinational arcs go into a model"
             " of a cell without a latch or flip-flop")
        need(kind in ("combinational", *EDGES, *CHECKS),
             f"the arc {label} has timing_type {kind}, which no model line is written for")
        pin_role = "input" if kind in CHECKS else "output"
        for role, port in (("input", arc["related"]), (pin_role, arc["pin"])):
            need(directions.get(port) in (role, "inout"), f"{path} has no {role} port {port} for the arc {label}")

    # Comment lines right above the specify block are replaced with it, which
    # drops a placeholder note and keeps a second run from stacking comments
    lines = source.split("\n")
    starts = [at for at, line in enumerate(lines) if re.fullmatch(r"\s*specify\s*(//.*)?", line)]
    ends = [at for at, line in enumerate(lines) if re.match(r"\s*endspecify\b", line)]
    need(starts, f"{path} has no specify block for the {len(arcs)} arcs of {cell} in {LIB}")
    need(len(starts) == len(ends) == 1 and ends[0] >= starts[0],
         f"{path} has {len(starts)} specify and {len(ends)} endspecify lines, not one block")
    first, indent = starts[0], re.match(r"\s*", lines[starts[0]])[0]
    while first > 0 and re.match(r"\s*//", lines[first - 1]):
        first -= 1

    # Verilog reads (rise, fall) as the output's rising and falling delays. An edge
    # path takes the output's one combinational input as its data.
    combinational = [arc for arc in arcs if arc["timing_type"] == "combinational"]
    edges = [arc for arc in arcs if arc["timing_type"] in EDGES]
    widths = [max([len(arc[key]) for arc in combinational], default=0) for key in ("related", "pin")]
    block, paths = [f"{indent}// Generated by char/verilog_delays.tcl from {LIB}, do not edit"], []
    for arc in combinational + edges:
        (rise_place, rise), (fall_place, fall) = [entry(cell, arc, name) for name in DELAYS]
        label = f"{indent}// ({arc['related']} => {arc['pin']}):"
        tables = ["cell_rise and cell_fall"] if rise_place == fall_place else DELAYS
        block += [f"{label} {name} at {place}" for name, place in zip(tables, (rise_place, fall_place))]
        delays = f"({rise * factor:.{decimals}f}, {fall * factor:.{decimals}f});"
        if arc in combinational:
            paths.append(f"{indent}  ({arc['related']:<{widths[0]}} => {arc['pin'] + ')':<{widths[1] + 1}} = {delays}")
            continue
        data = [other["related"] for other in combinational if other["pin"] == arc["pin"]]
        need(len(data) == 1, f"the edge arc ({arc['related']} => {arc['pin']}) of {cell} in {LIB} needs one"
             f" combinational arc into {arc['pin']} for its data, not {len(data)}")
        paths.append(f"{indent}  ({EDGES[arc['timing_type']]} {arc['related']} => ({arc['pin']} +: {data[0]})) = {delays}")
    paths += checks(cell, [arc for arc in arcs if arc["timing_type"] in CHECKS], indent, block, factor, decimals)
    lines[first:ends[0] + 1] = block + [f"{indent}specify", *paths, f"{indent}endspecify"]
    updated = "\n".join(lines)
    changed = updated != source
    return [path, f"{path}: delays {'written' if changed else 'unchanged'}", updated.encode().hex() if changed else ""]

# Setup and hold lines of a data pin against its clock edge, each the larger of
# the rise and fall constraints. A negative limit is written in $setuphold, since
# $setup and $hold take none.
def checks(cell, arcs, indent, block, factor, decimals):
    limits = {}
    for arc in arcs:
        task, edge = CHECKS[arc["timing_type"]]
        (rise_place, rise), (fall_place, fall) = [entry(cell, arc, name) for name in LIMITS]
        operands = f"{arc['pin']}, {edge} {arc['related']}" if task == "$setup" else f"{edge} {arc['related']}, {arc['pin']}"
        label = f"{indent}// {task}({operands}):"
        if rise_place == fall_place:
            block.append(f"{label} the larger of rise_constraint and fall_constraint at {rise_place}")
        else:
            block += [f"{label} {name} at {place}" for name, place in zip(LIMITS, (rise_place, fall_place))]
        limits.setdefault((arc["pin"], arc["related"], edge), {})[task] = max(rise, fall) * factor
    lines = []
    for (pin, related, edge), found in limits.items():
        setup, hold = found.get("$setup"), found.get("$hold")
        if min(value for value in found.values()) < 0:
            need(setup is not None and hold is not None, f"{cell} has a negative {' '.join(found)} of {pin}"
                 f" against {edge} {related} without its pair, which no Verilog check can hold")
            lines.append(f"{indent}  $setuphold({edge} {related}, {pin}, {setup:.{decimals}f}, {hold:.{decimals}f});")
            continue
        if setup is not None:
            lines.append(f"{indent}  $setup({pin}, {edge} {related}, {setup:.{decimals}f});")
        if hold is not None:
            lines.append(f"{indent}  $hold({edge} {related}, {pin}, {hold:.{decimals}f});")
    return lines

# ----------------------------------------------------------------------------
# Reading and output
# ----------------------------------------------------------------------------
def tcl(value):
    if isinstance(value, dict):
        value = [item for pair in value.items() for item in pair]
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(map(tcl, value)) + "}"
    value = repr(value) if isinstance(value, float) else str(value)
    check(not re.search(r"[{}\\]", value), f"'{value}' holds a brace or a backslash")
    return value if re.fullmatch(r"[\w.+-]+", value) else "{" + value + "}"

need(len(sys.argv) == 2 or len(sys.argv) > 4, "usage: liberty_tables.py LIBERTY [SLEW_NS LOAD_PF MODEL.v ...]")
LIB, POINT = sys.argv[1], dict(zip(("slew", "load"), sys.argv[2:4]))
for (option, value), unit in zip(POINT.items(), ("ns", "pF")):
    need(NUMBER.fullmatch(value) and 0 < float(value) < math.inf, f"--{option} must be a positive number of {unit}")
source = read(LIB)

# The reader takes # and // as line comments and lets an unclosed comment or string run to the end of
# the file, so these are refused first. Python's float() would read 1_0 as 10.
blank = re.sub(r'"[^"]*"|/\*.*?\*/', lambda match: re.sub(r"[^\n]", " ", match[0]), source, flags=re.S)
check(blank.strip(), "the file holds no Liberty")
stray = re.search(r'"|/\*|#|//|(?<![\w.])[-+]?\d[\d.]*_', blank)
if stray:
    check(False, STRAYS.get(stray[0], f"'{stray[0]}' is neither Liberty nor a number"),
          blank.count("\n", 0, stray.start()) + 1)

# Warnings of the reader are raised, so a table read in part fails
warnings.simplefilter("error")
try:
    groups = parse_multi_liberty(source)
except Exception as error:
    cause, line = getattr(error, "e", error), getattr(error, "line_num", -1) + 1
    if isinstance(cause, UnexpectedEndOfFile) or getattr(cause, "actual", "") is None:
        cause = "the file ends inside a group or statement, so the braces are unbalanced"
    elif isinstance(cause, UnexpectedToken):
        cause = f"found '{''.join(cause.actual)}' where {''.join(cause.expected)} is expected"
    check(False, cause, line)
names = [group.group_name for group in groups]
check(names == ["library"], f"the top-level groups are {', '.join(names)}, not one library")
library = groups[0]
templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
cells = {}
for cell in library.get_groups("cell"):
    check(cell.args and text(cell.args[0]) not in cells, "a cell has no name or comes twice")
    name, pins, arcs = text(cell.args[0]), {}, {}
    for pin_group in cell.get_groups("pin"):
        pin_names = [text(arg) for arg in pin_group.args]
        where = f"{name} pin {', '.join(pin_names)}"
        for pin in pin_names:
            check(pin not in pins, f"{name} has pin {pin} twice")
            pins[pin] = simple(pin_group, where)
        for timing in pin_group.get_groups("timing"):
            attributes = simple(timing, f"timing of {where}")
            kind = attributes.get("timing_type", "combinational")
            names, variables = (LIMITS, BOUNDS) if kind in CHECKS else (DELAYS, VARIABLES)
            delays = [group for group in timing.groups if group.group_name in names]
            tables = {group.group_name: table(group, templates, where, variables) for group in delays}
            related_pins = attributes.get("related_pin", "").split()
            check(related_pins and len(tables) == len(delays), f"timing of {where} has no related_pin or a table twice")
            for related, pin in [(related, pin) for related in related_pins for pin in pin_names]:
                check((related, pin, kind) not in arcs, f"{name} has a second timing group for ({related} => {pin})")
                arcs[related, pin, kind] = {"related": related, "pin": pin, "tables": tables, "timing_type": kind}
    leakage = [simple(group, f"leakage_power of {name}") for group in cell.get_groups("leakage_power")]
    sequential = bool(cell.get_groups("latch") or cell.get_groups("ff"))
    cells[name] = {"pins": pins, "leakage": leakage, "arcs": list(arcs.values()), "sequential": int(sequential)}

# Each unit as {multiplier exponent}, so that Tcl converts units exactly
top = simple(library, "the library")
check(top.get("time_unit") in TIME_UNITS, f"time_unit '{top.get('time_unit')}' is not one of {', '.join(TIME_UNITS)}")
load = [a.value for a in library.attributes if a.name == "capacitive_load_unit"]
load = " ".join(map(text, load[0])).lower() if len(load) == 1 else ""
check(re.fullmatch(r"\d+\.?\d* [pf]f", load) and float(load[:-3]),
      "there is no capacitive_load_unit of a number of pf or ff")
units = {"time": TIME_UNITS[top["time_unit"]], "capacitance": (load[:-3], EXPONENTS[load[-2]])}
if "leakage_power_unit" in top:
    power = re.fullmatch(r"(1|10|100)([munp])W", top["leakage_power_unit"])
    check(power, f"leakage_power_unit '{top['leakage_power_unit']}' is not understood")
    units["power"] = (power[1], EXPONENTS[power[2]])

SCALES = [ratio(units["time"], (1, -9)), ratio(units["capacitance"], (1, -12))]
models = [field for path in sys.argv[4:] for field in model(path)]
print(f"units {tcl(units)} cells {tcl(cells)} models {tcl(models)}")
