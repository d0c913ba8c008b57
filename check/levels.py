#!/usr/bin/env python3
# ============================================================================
# levels.py    Keeps L2 follower outputs off library inputs
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

FOLLOWER     = "sab_ef_x2"
SUPPLY_PORTS = {"VCC", "VEE"}
SPICE_TYPES  = (".sp", ".spice", ".cir", ".cdl")
CELLS        = os.path.abspath(os.path.join(__file__, "..", "..", "cells"))
READER_PLACE = re.compile(r"(Warning: )?(.*) in (.+), line (\d+)(?: in Netlist\.read)?$")


class Refusal(Exception):
    """The netlist cannot be judged."""


def yosys(script):
    tool = shutil.which("yosys")
    if tool is None:
        raise Refusal("yosys is not on PATH, so no cell model or Verilog can be read")
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "design.json")
        run = subprocess.run([tool, "-q", "-p", f'{script}; write_json "{output}"'],
                             capture_output=True, text=True)
        messages = "; ".join(filter(None, map(str.strip, (run.stdout + run.stderr).split("\n"))))
        if run.returncode != 0 or messages or not os.path.isfile(output):
            raise Refusal(f"yosys: {messages or f'exit code {run.returncode}'}")
        with open(output) as stream:
            return json.load(stream)["modules"]


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
class Library:
    def __init__(self, folder):
        if not os.path.isdir(folder):
            raise Refusal(f"library folder {folder} does not exist")
        self.folder = folder
        self.bases = {name: os.path.join(os.path.abspath(folder), name, name)
                      for name in sorted(os.listdir(folder))}

        # Port directions from models
        self.verilog = [base + ".v" for base in self.bases.values()
                        if os.path.isfile(base + ".v")]
        self.script = [f'read_verilog -lib "{path}"' for path in self.verilog]
        modules = yosys("; ".join(self.script + ["hierarchy -check"])) if self.verilog else {}
        self.models = {}
        for path in self.verilog:
            name = os.path.basename(path)[:-2]
            ports = modules.get(name, {}).get("ports", {})
            if not ports or any(len(port["bits"]) != 1 for port in ports.values()):
                raise Refusal(f"{path} holds no module {name} of single-bit ports")
            self.models[name] = {port: value["direction"] for port, value in ports.items()}

    def kind(self, cell, where="", defined=False):
        known = any(os.path.isfile(self.bases.get(cell, "") + end) for end in (".v", ".spice"))
        if defined and known:
            raise Refusal(f"{where}{cell} is a library cell, the netlist must not define "
                          f"its own copy")
        if cell not in self.models and (cell.lower().startswith("sab_") or known):
            raise Refusal(f"{where}{cell} has no port model in {self.folder}")
        return "library" if cell in self.models else "foreign"


# ----------------------------------------------------------------------------
# SPICE, through KLayout in a child process
# ----------------------------------------------------------------------------
# Runs in a child, since KLayout prints its warnings straight to stdout
def read_deck(deck, output, own):
    try:
        import klayout.db as db
        netlist = db.Netlist()
        netlist.read(deck, db.NetlistSpiceReader())

        # Own circuits only, since a flatten also dissolves the library cells
        for circuit in filter(None, map(netlist.circuit_by_name, own)):
            if circuit.has_refs():
                netlist.flatten_circuit(circuit)

        # Roots and their names
        def named(name):
            *above, local = name.split(".")
            return "/".join(["X" + part for part in above] + [local.lower()])
        roots = [circuit for circuit in netlist.each_circuit() if circuit.name == ".TOP"
                 or (circuit.name in own and not circuit.has_refs())]
        design = []
        for circuit in roots:
            named_root = len(roots) > 1 and circuit.name != ".TOP"
            prefix = circuit.name.lower() + "/" if named_root else ""
            instances = []
            for instance in circuit.each_subcircuit():
                cell = instance.circuit_ref()
                nets = {pin.name(): instance.net_for_pin(pin.id()) for pin in cell.each_pin()}
                path = "/".join("X" + part for part in instance.name.split("."))
                instances.append([prefix + path, cell.name.lower(), {
                    pin: net and named(net.expanded_name()) for pin, net in nets.items()}])
            design.append([instances, len(instances) + len(list(circuit.each_device())),
                           [named(net.expanded_name()) for net in circuit.each_net()]])
        pins = {circuit.name.lower(): [pin.name() for pin in circuit.each_pin()]
                for circuit in netlist.each_circuit()}
        with open(output, "w") as stream:
            json.dump([design, pins], stream)
    except Exception as error:  # noqa: BLE001
        sys.exit(" ".join(str(error).split()) or type(error).__name__)


def read_spice(library, lines=(), path="empty.sp", own=()):
    with tempfile.TemporaryDirectory() as folder:
        deck, output = os.path.join(folder, "deck.sp"), os.path.join(folder, "netlist.json")
        copy = os.path.join(folder, "netlist", os.path.basename(path))
        os.mkdir(os.path.dirname(copy))
        with open(copy, "w") as stream:
            stream.write("\n".join(lines))

        # Library .subckt cards come first, so that pin counts are checked
        with open(deck, "w") as stream:
            stream.write("* level check deck\n" + "".join(
                f'.include "{base}.spice"\n' for base in library.bases.values()
                if os.path.isfile(base + ".spice")) + f'.include "{copy}"\n')
        run = subprocess.run([sys.executable, os.path.abspath(__file__), "--read-deck",
                              deck, output, *own], capture_output=True, text=True)

        # Reader messages by line
        messages = []
        for line in (run.stdout + run.stderr).replace(copy, path).split("\n"):
            place = READER_PLACE.match(line.strip())
            if place:
                line = f"{place[3]}:{place[4]}: {'unparsed line, ' * bool(place[1])}{place[2]}"
            messages += [line.strip()] * bool(line.strip())
        if run.returncode != 0 or messages or not os.path.isfile(output):
            raise Refusal("; ".join(messages) or f"SPICE reader exit code {run.returncode}")
        with open(output) as stream:
            roots, pins = json.load(stream)

    # Ports of .subckt and model
    for name, ports in library.models.items():
        found = pins.get(name) if os.path.isfile(library.bases[name] + ".spice") else None
        if found is not None and set(found) - SUPPLY_PORTS != set(ports):
            raise Refusal(f"ports of {name} disagree: {name}.spice has {' '.join(found)}, "
                          f"{name}.v has {' '.join(ports)}")
    return roots


def spice_design(path, text, library):
    # Title, includes, own circuits
    lines = text.split("\n")
    lines[0] = lines[0] if lines[0].startswith("*") else "* " + lines[0]
    own = []
    for number, line in enumerate(lines, 1):
        words = line.lower().split() or [""]
        if words[0].startswith(".inc") or words[0] == ".lib":
            raise Refusal(f"{path}:{number}: {words[0]} is not read, give the netlist as one file")
        if words[0] == ".subckt" and len(words) > 1:
            library.kind(words[1], f"{path}:{number}: ", True)
            own.append(words[1].upper())

    roots = read_spice(library, lines, path, own)
    return [[[[path, name, cell, pins] for name, cell, pins in instances
              if library.kind(cell) == "library"], leaves, {net: net for net in nets}]
            for instances, leaves, nets in roots]


# ----------------------------------------------------------------------------
# Verilog, through Yosys
# ----------------------------------------------------------------------------
def verilog_design(path, library):
    # Own and foreign modules
    first = yosys(f'read_verilog "{path}"')
    used, foreign = set(), {}
    for name, module in first.items():
        library.kind(name, f"{path}: ", True)
        for cell in module.get("cells", {}).values():
            if cell["type"].startswith("$"):
                raise Refusal(f"{path}: {cell['type']} in {name} is logic, not a structure")
            if cell["type"] in first:
                used.add(cell["type"])
            elif library.kind(cell["type"]) == "foreign":
                foreign.setdefault(cell["type"], set()).update(cell["connections"])
    roots = [name for name in first if name not in used]

    # Foreign blocks become blackboxes, so that the hierarchy check holds
    script = library.script + [f'read_verilog "{path}"']
    for block, pins in foreign.items():
        ports = (f"io@{pin[1:]}:\\p{pin[1:]}" if pin[0] == "$" else f"io:\\{pin}" for pin in pins)
        script.append(f"hierarchy -generate {block} {' '.join(sorted(ports))}")
    script += ["hierarchy -check", "flatten -noscopeinfo -separator /"]
    modules = yosys("; ".join(script))

    design = []
    for root in roots:
        module = modules[root]
        prefix = root + "/" if len(roots) > 1 else ""

        # Highest-level net names
        names = {}
        for name in sorted(module["netnames"], key=lambda name: (name.count("/"), name)):
            net = module["netnames"][name]
            width = len(net["bits"])
            for index, bit in enumerate(net["bits"]):
                index = net.get("offset", 0) + (width - 1 - index if net.get("upto") else index)
                if not net["hide_name"] and isinstance(bit, int):
                    names.setdefault(bit, name + f"[{index}]" * (width > 1))

        instances = []
        for name, cell in module.get("cells", {}).items():
            where = re.sub(r"\.[\d.-]+$", "", cell["attributes"].get("src", path))
            if cell["type"] in library.models:
                pins = {pin: bits[0] if bits and isinstance(bits[0], int) else None
                        for pin, bits in cell["connections"].items()}
                instances.append([where, prefix + name, cell["type"], pins])
        design.append([instances, len(module.get("cells", {})), names])
    return design


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------
def judge(design, models, path):
    findings = []
    for instances, leaves, names in design:
        # Receivers by net
        receivers = {}
        for where, name, cell, pins in instances:
            connected = sorted(set(pins) - SUPPLY_PORTS)
            if connected != sorted(models[cell]):
                raise Refusal(f"{where}: {name} connects {' '.join(connected)}, but {cell} "
                              f"has the ports {' '.join(models[cell])}")
            for pin, net in pins.items():
                if net is not None and models[cell].get(pin) in ("input", "inout"):
                    receivers.setdefault(net, []).append(f"{name}.{pin} ({cell})")

        # Follower outputs
        for where, name, cell, pins in instances:
            for pin, net in pins.items():
                if cell == FOLLOWER and net is not None and models[cell].get(pin) == "output":
                    findings += [f"L2 into L1: {name}.{pin} ({cell}) on net "
                                 f"{names.get(net, net)} reaches {receiver}"
                                 for receiver in receivers.get(net, [])]
    leaves = sum(root[1] for root in design)
    if leaves == 0:
        raise Refusal(f"{path} holds no instance")

    # Verdict
    findings = sorted(set(findings))
    nets = sum(len(root[2]) for root in design)
    verdict = (f"FAIL ({len(findings)} finding{'s' * (len(findings) > 1)})" if findings
               else f"pass ({leaves} instances, {nets} nets)")
    print("\n".join(findings + [f"levels: {verdict}"]))
    return 1 if findings else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def check(arguments):
    if len(arguments) not in (1, 3) or arguments[1:2] not in ([], ["--library"]):
        raise Refusal("usage: python3 check/levels.py NETLIST [--library DIR]")
    path, folder = arguments[0], (arguments[2:] or [CELLS])[0]
    extension = os.path.splitext(path)[1].lower()
    if extension not in SPICE_TYPES + (".v",):
        raise Refusal(f"unknown file type of {path}, expected .sp, .spice, .cir, .cdl or .v")
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeError) as error:
        raise Refusal(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    # Library and netlist
    library = Library(folder)
    if extension == ".v":
        read_spice(library)
    design = (verilog_design(path, library) if extension == ".v"
              else spice_design(path, text, library))
    return judge(design, library.models, path)


def main():
    if sys.argv[1:2] == ["--read-deck"]:
        return read_deck(sys.argv[2], sys.argv[3], sys.argv[4:])
    try:
        return check(sys.argv[1:])
    except Refusal as refusal:
        print(f"levels: FAIL {refusal}")
    except Exception as error:  # noqa: BLE001
        print(f"levels: FAIL internal error: {type(error).__name__}: {error}")
    return 2


if __name__ == "__main__":
    sys.exit(main())
