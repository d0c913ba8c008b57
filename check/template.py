#!/usr/bin/env python3
# ============================================================================
# template.py    Cell outline, rings and rails against the template
# ============================================================================

import argparse
import sys

import klayout.db as db

import layers
from layers import InputError


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def band(outline_box, bottom, top):
    """Whole-width horizontal band, y relative to the outline's bottom."""
    return db.Region(db.Box(outline_box.left, outline_box.bottom + bottom,
                            outline_box.right, outline_box.bottom + top))


def ring(outer_box, width):
    region = db.Region(outer_box)
    return region - region.sized(-width)


def report(design, findings, label, region):
    for polygon in region.each_merged():
        findings.append(f"{label} {design.where(polygon.bbox())}")


def compare(design, findings, name, actual, expected, exact):
    report(design, findings, f"{name}: template area not drawn", expected - actual)
    if exact:
        report(design, findings, f"{name}: drawn outside the template", actual - expected)


def side_profile(design, findings, name, actual, expected, outline_box):
    """What touches a side edge must be exactly the rails, to abut cleanly."""
    for side, x in (("left", outline_box.left), ("right", outline_box.right - 1)):
        strip = db.Region(db.Box(x, outline_box.bottom, x + 1, outline_box.top))
        difference = (actual & strip) ^ (expected & strip)
        for polygon in difference.each_merged():
            box = polygon.bbox()
            findings.append(f"{name}: {side} edge differs from the template at "
                            f"y {design.um(box.bottom)} to {design.um(box.top)}")


def width(design, findings, name, region, minimum):
    for pair in region.width_check(minimum).each():
        findings.append(f"{name}: narrower than {design.um(minimum)} at "
                        f"{design.where(pair.bbox())}")


def hole_count(design, findings, name, region):
    polygons = list(region.each_merged())
    if len(polygons) != 1:
        findings.append(f"{name}: {len(polygons)} pieces, one closed ring expected")
        return
    holes = polygons[0].holes()
    if holes != 1:
        findings.append(f"{name}: {holes} holes, one expected")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def check(design, values, kind):
    findings = []
    dbu = design.to_dbu

    design.require("prBoundary", "Activ", "pSD", "Metal1", "Metal3")
    if kind == "logic":
        design.require("NWell")

    # Outline
    outline = design.outline()
    box = outline.bbox()
    site = dbu(values["site_width"])
    height = dbu(values["site_height"])
    if outline.count() != 1 or not outline.is_box():
        findings.append(f"outline: prBoundary is not one box, extent {design.where(box)}")
    if box.left != 0 or box.bottom != 0:
        findings.append(f"outline: lower left at ({design.um(box.left)},"
                        f"{design.um(box.bottom)}), not at the origin")
    if box.height() != height:
        findings.append(f"outline: height {design.um(box.height())}, "
                        f"template {values['site_height']:.3f}")
    if box.width() <= 0 or box.width() % site != 0:
        findings.append(f"outline: width {design.um(box.width())} is not a "
                        f"whole number of {values['site_width']:.3f} sites")

    # Layer extents
    cell = design.cell
    for name in ("Activ", "Metal1"):
        extent = cell.bbox_per_layer(design.index(name))
        if extent != box:
            findings.append(f"extent: {name} {design.where(extent)} is not the outline")
    psd_box = box.enlarged(dbu(values["psd_overhang"]))
    extent = cell.bbox_per_layer(design.index("pSD"))
    if extent != psd_box:
        findings.append(f"extent: pSD {design.where(extent)} is not the outline "
                        f"grown by {values['psd_overhang']:.3f}")
    extent = cell.bbox_per_layer(design.index("Metal3"))
    if extent.left != box.left or extent.right != box.right:
        findings.append(f"extent: Metal3 x {design.um(extent.left)} to "
                        f"{design.um(extent.right)} does not span the width")
    for index in design.layout.layer_indexes():
        extent = cell.bbox_per_layer(index)
        if index == design.index("pSD"):
            continue
        if not extent.empty() and not extent.inside(box):
            info = design.layout.get_info(index)
            findings.append(f"extent: layer {info.layer}/{info.datatype} "
                            f"{design.where(extent)} lies outside the outline")

    # Outer ring
    ptap_width = dbu(values["ptap_width"])
    outer = layers.ptap(design).interacting(layers.outline_frame(outline))
    compare(design, findings, "ptap ring", outer, ring(box, ptap_width),
            exact=(kind == "logic"))
    if kind == "logic":
        width(design, findings, "ptap ring", outer, ptap_width)
        hole_count(design, findings, "ptap ring", outer)

    # Inner ring and its NWell
    ntap = layers.ntap(design)
    nwell = design.region("NWell")
    if kind == "logic":
        side_offset = dbu(values["ntap_side_offset"])
        rail_offset = dbu(values["ntap_rail_offset"])
        ntap_width = dbu(values["ntap_width"])
        ntap_box = db.Box(box.left + side_offset, box.bottom + rail_offset,
                          box.right - side_offset, box.top - rail_offset)
        expected = ring(ntap_box, ntap_width)
        inner = ntap.interacting(expected)
        compare(design, findings, "ntap ring", inner, expected, exact=True)
        width(design, findings, "ntap ring", inner, ntap_width)
        hole_count(design, findings, "ntap ring", inner)

        enclosure = dbu(values["nwell_enclosure"])
        compare(design, findings, "ntap NWell", nwell.interacting(expected),
                expected.sized(enclosure), exact=True)
        tie_space = dbu(values["nwell_tie_space"])
        for pair in outer.separation_check(nwell, tie_space).each():
            findings.append(f"NWell: closer than {design.um(tie_space)} to the "
                            f"ptap ring at {design.where(pair.bbox())}")
    else:
        report(design, findings, "fill: NWell not allowed", nwell)
        report(design, findings, "fill: ntap not allowed", ntap)

    # Supply rails
    vee_width = dbu(values["vee_rail_width"])
    vcc_width = dbu(values["vcc_rail_width"])
    vcc_offset = dbu(values["vcc_rail_offset"])
    vee_rails = {
        "VEE bottom": band(box, 0, vee_width),
        "VEE top":    band(box, height - vee_width, height),
    }
    vcc_rails = {
        "VCC bottom": band(box, vcc_offset, vcc_offset + vcc_width),
        "VCC top":    band(box, height - vcc_offset - vcc_width, height - vcc_offset),
    }
    metal1 = design.region("Metal1")
    all_rails = db.Region()
    for name, rail in {**vee_rails, **vcc_rails}.items():
        report(design, findings, f"{name} rail: template area not drawn", rail - metal1)
        all_rails += rail
    side_profile(design, findings, "Metal1 rails", metal1, all_rails, box)

    # Bias rail
    vb_center = dbu(values["vb_center"])
    vb_width = dbu(values["vb_width"])
    vb_bottom = vb_center - vb_width // 2
    vb = band(box, vb_bottom, vb_bottom + vb_width)
    metal3 = design.region("Metal3")
    report(design, findings, "VB rail: template area not drawn", vb - metal3)
    side_profile(design, findings, "VB rail", metal3, vb, box)

    # Outer ring contacts
    contacts = design.region("Cont")
    vcc_bands = vcc_rails["VCC bottom"] + vcc_rails["VCC top"]
    ring_contacts = contacts & outer
    report(design, findings, "ptap ring: Cont under a VCC rail shorts VCC to VEE",
           ring_contacts & vcc_bands)
    side_gap = dbu(values["ptap_side_gap"])
    near = vcc_bands.sized(db.Vector(0, side_gap)) - vcc_bands
    report(design, findings,
           f"ptap ring: Cont closer than {values['ptap_side_gap']:.3f} to a VCC rail",
           ring_contacts & near)

    return findings


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="template check of one cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--template", default=layers.DEFAULT_TEMPLATE)
    parser.add_argument("--kind", choices=("logic", "fill"), default="logic")
    arguments = parser.parse_args()

    label = arguments.cell or arguments.gds

    def body():
        values = layers.read_template(arguments.template)
        design = layers.Design(arguments.gds, arguments.cell)
        return layers.finish("template", design.name,
                             check(design, values, arguments.kind))

    return layers.run("template", label, body)


if __name__ == "__main__":
    sys.exit(main())
