"""The bias bench, outside CI: nf_bias and nf_mirror alone at one corner (benches/bias.sp).

    python3 design/bias.py tt|ss_cold|ff_hot      (make bias CORNER=...)

The corner's process, passives and temperature as the sign-off's corners set them, the supply at
1.14, 1.2 and 1.26 V. Prints the deck's figures as `name = value` (schematic): IREF and each copy
at 1.2 V, each one's shift at 1.14 and 1.26 V against 1.2 V (%), the pins' levels and the two
blocks' supply current. Exits non-zero when the simulation fails or a figure is missing.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "design"))
from nf import ngspice  # noqa: E402
from outside_ci import header  # noqa: E402

# the sign-off corners (signoff/newel_follower.limits.toml): process, res, cap, temperature
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "wcs", "wcs", -20),
           "ff_hot": ("ff", "bcs", "bcs", 85)}
FIGURES = ["iref_ua", "ib1_ua", "ib2_ua", "ib3_ua", "ibo_ua"] + [
    f"{n}_supply_{e}_pct" for n in ("iref", "ib1", "ib2", "ib3", "ibo") for e in ("lo", "hi")] + [
    "ib1_over_iref", "ib2_over_iref", "v_ib1", "v_ib2", "v_iref", "v_nr", "supply_ua"]


def deck_text(corner):
    process, res, cap, temp = CORNERS[corner]
    title, _, body = (open(os.path.join(ROOT, "benches", "bias.sp"), encoding="utf-8").read()
                      .partition("\n"))
    cells = "".join(f'.include "{ROOT}/cells/{c}.spice"\n' for c in ("nf_bias", "nf_mirror"))
    return f"{title}\n{header(process, res, cap, temp, 1.2)}{cells}{body}"


def figures(log):
    """The deck's figures from its log; NgspiceError if any is missing."""
    vals = ngspice.values(log)
    missing = [f for f in FIGURES if f not in vals]
    if missing:
        raise ngspice.NgspiceError("bias bench: no figure " + ", ".join(missing))
    return {f: vals[f] for f in FIGURES}


def main(argv):
    if len(argv) != 1 or argv[0] not in CORNERS:
        print("usage: design/bias.py tt|ss_cold|ff_hot", file=sys.stderr)
        return 2
    folder = os.path.join(ROOT, "build", "bias", argv[0])
    try:
        log = ngspice.run(deck_text(argv[0]), folder, "bias", timeout_s=600)
        vals = figures(log)
    except ngspice.NgspiceError as exc:
        print(f"bias {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in vals.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
