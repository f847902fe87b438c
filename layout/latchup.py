"""The drawn nf_bq3's substrate ties: every part of its NMOS diffusion within the kit's LU.b reach.

    klayout -zz -r layout/latchup.py -rd gds=build/gds/nf_bq3.gds        (the last step of make layout)

The kit's design rules (section 7.2, latch-up), LU.b: the maximum space from any portion of N+
Activ inside PWell to a pSD-PWell tie is 20 um. The kit's KLayout deck, as signoff's drc runs it,
flags an N+ Activ shape only when no part of it lies within reach (it keeps the shapes that do not
interact with the grown ties), so a tall device whose far end is out of reach passes there. This
check keeps the part of each shape that lies out of reach, on the deck's own derivations:
  PWell  = the layout's extent less NWell, PWell:block and the 1 nm edge of digisub
  N+     = Activ less pSD and nSD:block, in PWell
  ties   = Activ and pSD, in PWell, grown as the deck grows them (0.5 um octagon steps up to the
           rule's value, LU_b in the kit's rule tables; a missing value fails)
  out    = N+ less the grown ties

Prints each part out of reach (its box, um), then `lu_b_um = ` the rule's value and
`lu_b_parts = ` their count. Exits 0 when the count is 0, 1 when parts are out of reach, 2 when it
cannot judge: no gds given, a file that is missing or not a layout, no N+ Activ in PWell, no rule
value. (Under klayout -zz a SystemExit with a message exits 0, so every exit here is a number.)
"""
import json
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
# the deck's rule values: the tech table, then its defaults, which the deck lets win (get_drc_values)
RULE_TABLES = [os.path.join(KIT, "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
               os.path.join(KIT, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")]
STEP_UM = 0.5         # the deck's growth step
OCTAGON = 1           # Region.sized mode of the deck's octagon_limit
LAYERS = {"activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "nwell": (31, 0),
          "pwell_block": (46, 21), "digisub": (60, 0)}


def cannot(why):
    print(f"lu_b: cannot judge: {why}")
    sys.exit(2)


def rule_um():
    value = None
    for path in RULE_TABLES:
        try:
            with open(path) as f:
                v = json.load(f).get("drc_rules", {}).get("LU_b")
        except (OSError, ValueError):
            continue
        if v is not None:
            value = float(v)
    if value is None or not value > 0:
        cannot("no LU_b value in the kit's rule tables")
    return value


def out_of_reach(path, reach_um):
    """The parts of N+ Activ in PWell farther than reach_um from every tie, as boxes in um."""
    if not os.path.isfile(path):
        cannot(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        cannot(f"{path} is not a layout ({str(e).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        cannot(f"{path} has {len(tops)} top cells")
    top = tops[0]

    def region(name):
        i = layout.find_layer(*LAYERS[name])
        return db.Region(top.begin_shapes_rec(i)) if i is not None else db.Region()

    chip = db.Region(top.bbox())
    digisub = region("digisub")
    pwell = chip - region("pwell_block") - region("nwell") - (digisub - digisub.sized(-1))
    activ, psd = region("activ"), region("psd")
    nact = (activ - (psd + region("nsd_block"))) & pwell
    ties = (activ & psd) & pwell
    if nact.is_empty():
        cannot(f"{path} has no N+ Activ in PWell")
    grown, size = ties.dup(), 0.0
    step = int(round(STEP_UM / layout.dbu))
    while size < reach_um:
        grown = grown.sized(step, OCTAGON)
        size += STEP_UM
    out = (nact - grown).merged()
    return [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in sorted(p.bbox() for p in out.each())]


def main():
    path = globals().get("gds")
    if not path:
        cannot("no layout given (-rd gds=PATH)")
    reach = rule_um()
    parts = out_of_reach(path, reach)
    for x1, y1, x2, y2 in parts:
        print(f"LU.b: N+ Activ out of reach at ({x1}, {y1}) to ({x2}, {y2})")
    print(f"lu_b_um = {reach}")
    print(f"lu_b_parts = {len(parts)}")
    sys.exit(1 if parts else 0)


main()
