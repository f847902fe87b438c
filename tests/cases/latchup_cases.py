"""Self-written layouts for the LU.b check (layout/latchup.py), written by tests/test_latchup.py:

    klayout -zz -r tests/cases/latchup_cases.py -rd out=DIR

Each case is one GDS in DIR, its top cell on the kit's layer numbers: a substrate tie (Activ and
pSD) 10 um wide along y = 0 to 0.5, and N+ Activ (Activ alone) 2 um wide at x = 2 to 4. What the
check must print for each is in the test.
"""
import os

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE = [(ACTIV, (0, 0, 10, 0.5)), (PSD, (-0.2, -0.2, 10.2, 0.7))]
CASES = {
    "near": TIE + [(ACTIV, (2, 10.0, 4, 20.4))],                    # its top 19.9 um from the tie
    "far": TIE + [(ACTIV, (2, 20.6, 4, 22.0))],                     # wholly beyond 20 um
    "tall": TIE + [(ACTIV, (2, 1.5, 4, 31.5))],                     # 1 to 31 um from the tie
    "tall_in_nwell": TIE + [(ACTIV, (2, 10.0, 4, 20.4)),             # the near one, and the
                            (ACTIV, (6, 1.5, 8, 31.5)), (NWELL, (5, 1.0, 9, 32.0))],  # tall one in NWell
    "tall_p_plus": TIE + [(ACTIV, (2, 10.0, 4, 20.4)),               # the near one, and a tall
                          (ACTIV, (6, 1.5, 8, 31.5)), (PSD, (5.8, 1.3, 8.2, 31.7))],  # P+ one (a tie)
    "tie_only": TIE,
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (ln, dt), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(ln, dt)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, f"{name}.gds"))


for name, shapes in CASES.items():
    write(name, shapes, out)  # noqa: F821 (out is given by -rd out=DIR)
