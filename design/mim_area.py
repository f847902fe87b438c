"""The channel's MIM area: every cap_cmim of the filter's cells, and nf_bq3 as drawn (not in CI).

    python3 design/mim_area.py          (make mim)

Each biquad's schematic (cells/nf_bqN.spice with the nf_bank subcircuits it uses) is read by the
layout script's netlist reader (layout/netlist.py), and the areas w x l of its cap_cmim devices
summed: bank A, bank B, the trim units, the neutralisers. nf_bq3 as drawn: the MIM layer (36/0)
of build/gds/nf_bq3.gds merged, which adds the arrays' dummy units and rings (`make layout`
first; its absence is printed, not counted). The kit's design rules recommend at most 0.175 mm^2
(174,800 um^2, MIM.gR) of MIM on a chip. Prints `name = value` lines, areas in um^2.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netlist  # noqa: E402

CELLS = ["nf_bq1", "nf_bq2", "nf_bq3"]
GDS = os.path.join(ROOT, "build", "gds", "nf_bq3.gds")
MIM_LAYER = (36, 0)
KIT_RECOMMENDED_UM2 = 174800.0


def mim_um2(devices):
    """Sum of w x l over the cap_cmim devices (w, l in m), in um^2."""
    return sum(d["w"] * d["l"] for d in devices if d["kind"] == "cmim") * 1e12


def schematic_um2(cell):
    subs = netlist.read([os.path.join(ROOT, "cells", f"{cell}.spice"),
                         os.path.join(ROOT, "cells", "nf_bank.spice")])
    _, devices = netlist.flatten(subs, cell)
    return mim_um2(devices)


def drawn_um2(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*MIM_LAYER)))
    return region.merged().area() * layout.dbu ** 2


def main():
    total = 0.0
    for cell in CELLS:
        a = schematic_um2(cell)
        total += a
        print(f"{cell}_mim_um2 = {a:.0f}")
    print(f"channel_mim_um2 = {total:.0f}")
    print(f"channel_over_kit_recommendation = {total / KIT_RECOMMENDED_UM2:.3f}")
    if os.path.isfile(GDS):
        print(f"nf_bq3_drawn_mim_um2 = {drawn_um2(GDS):.0f}")
    else:
        print(f"# {GDS} not found (make layout): nf_bq3's drawn area not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
