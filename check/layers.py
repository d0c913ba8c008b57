# ============================================================================
# layers.py    Kit layers, template reader and GDS loading
# ============================================================================

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE_READER = os.path.join(ROOT, "src", "template.tcl")
DEFAULT_TEMPLATE = os.path.join(ROOT, "tech", "template.tcl")

# ----------------------------------------------------------------------------
# SG13G2 layers, GDS layer and datatype
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "TRANS":      (26, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "HeatRes":    (52, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

# Any shape on these marks a device in the hierarchy
DEVICE_LAYERS = ("TRANS", "PolyRes", "HeatRes")

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    """The input cannot be read, so the check cannot run."""


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
class Template(dict):
    """Template values; a missing name makes the template unreadable."""

    def __missing__(self, name):
        raise InputError(f"template has no value for {name}")


def read_template(path):
    """Values of tech/template.tcl in um, through src/template.tcl."""
    try:
        result = subprocess.run(
            ["tclsh", TEMPLATE_READER, "dump", path],
            capture_output=True, text=True, check=False)
    except OSError as error:
        raise InputError(f"cannot run tclsh: {error}")
    if result.returncode != 0:
        message = result.stderr.strip() or f"exit {result.returncode}"
        raise InputError(f"template unreadable: {message}")
    values = Template()
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"template dump line not understood: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise InputError(f"template value not a number: {line!r}")
    if not values:
        raise InputError(f"template dump of {path} is empty")
    return values


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
class Design:
    """One top cell of a GDS file with flat merged regions by layer name."""

    def __init__(self, path, cell_name=None):
        if not os.path.isfile(path):
            raise InputError(f"no such file: {path}")
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise InputError(f"not a GDS file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"cannot read {path}: {error}")
        self.dbu = self.layout.dbu

        if cell_name is not None:
            if not self.layout.has_cell(cell_name):
                raise InputError(f"no cell {cell_name} in {path}")
            self.cell = self.layout.cell(cell_name)
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = " ".join(cell.name for cell in tops) or "none"
                raise InputError(f"{path} has top cells {names}, give --cell")
            self.cell = tops[0]
        self.name = self.cell.name
        self._regions = {}

    def index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def has(self, name):
        index = self.index(name)
        return index is not None and not self.cell.bbox_per_layer(index).empty()

    def require(self, *names):
        for name in names:
            if not self.has(name):
                layer, datatype = LAYERS[name]
                raise InputError(
                    f"layer {name} ({layer}/{datatype}) missing in {self.name}")

    def region(self, name):
        """Flat region of the whole hierarchy, merged."""
        if name not in self._regions:
            index = self.index(name)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self._regions[name] = region
        return self._regions[name]

    def outline(self):
        """prBoundary of the top cell itself, not of its subcells."""
        index = self.index("prBoundary")
        if index is None:
            raise InputError(f"no prBoundary in {self.name}")
        region = db.Region(self.cell.shapes(index))
        region.merge()
        if region.is_empty():
            raise InputError(f"no prBoundary in {self.name}")
        return region

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def where(self, box):
        return (f"({self.um(box.left)},{self.um(box.bottom)})-"
                f"({self.um(box.right)},{self.um(box.top)})")


# ----------------------------------------------------------------------------
# Tap regions
# ----------------------------------------------------------------------------
def ptap(design):
    return (design.region("Activ") & design.region("pSD")) - design.region("NWell")


def ntap(design):
    return (design.region("Activ") & design.region("NWell")) - design.region("pSD")


def outline_frame(outline):
    """The one-unit strip just inside the outline's edges."""
    return outline - outline.sized(-1)


def devices(design):
    region = db.Region()
    for name in DEVICE_LAYERS:
        region += design.region(name)
    region.merge()
    return region


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def finish(check, name, findings):
    for line in findings:
        print(line)
    if findings:
        print(f"{check}: FAIL {name} ({len(findings)} findings)")
        return 1
    print(f"{check}: PASS {name}")
    return 0


def fail_input(check, name, error):
    message = " ".join(str(error).split())
    print(f"input: {message}")
    print(f"{check}: FAIL {name} (input unreadable)")
    return 2


def run(check, label, body):
    """Run body(); a crash is reported as an unreadable input, never a pass."""
    try:
        return body()
    except InputError as error:
        return fail_input(check, label, error)
    except Exception as error:  # noqa: BLE001
        message = " ".join(str(error).split())
        return fail_input(check, label,
                          f"check crashed: {type(error).__name__}: {message}")
