#!/usr/bin/env python3
# ============================================================================
# rings.py    Closed ptap1 and ntap1 rings around the devices
# ============================================================================

import argparse
import sys

import klayout.db as db

import layers


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def closed_loop(design, findings, name, region):
    """The hole of the region if it is one polygon with one hole, else None."""
    polygons = list(region.each_merged())
    if not polygons:
        findings.append(f"{name}: not drawn")
        return None
    if len(polygons) != 1:
        for polygon in polygons:
            findings.append(f"{name}: one of {len(polygons)} pieces at "
                            f"{design.where(polygon.bbox())}")
        return None
    polygon = polygons[0]
    if polygon.holes() != 1:
        findings.append(f"{name}: {polygon.holes()} holes at "
                        f"{design.where(polygon.bbox())}, not a closed loop")
        return None
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def check(design):
    findings = []
    design.require("prBoundary")

    devices = layers.devices(design)
    if devices.is_empty():
        print(f"note: no devices in {design.name}, closed rings not required")
        return findings

    # Outer ring
    outline = design.outline()
    outer = layers.ptap(design).interacting(layers.outline_frame(outline))
    outer_hole = closed_loop(design, findings, "ptap ring", outer)
    if outer_hole is None:
        return findings
    for polygon in (devices - outer_hole).each_merged():
        findings.append(f"device: outside the ptap ring's hole at "
                        f"{design.where(polygon.bbox())}")

    # Inner ring
    ntap = layers.ntap(design)
    inner = ntap.inside(outer_hole)
    for polygon in ntap.not_inside(outer_hole).each_merged():
        findings.append(f"ntap: outside the ptap ring's hole at "
                        f"{design.where(polygon.bbox())}")
    closed_loop(design, findings, "ntap ring", inner)
    return findings


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="ring check of one cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    def body():
        design = layers.Design(arguments.gds, arguments.cell)
        return layers.finish("rings", design.name, check(design))

    return layers.run("rings", arguments.cell or arguments.gds, body)


if __name__ == "__main__":
    sys.exit(main())
