"""Read a cell's hand-written SPICE subcircuit into its flat list of kit devices, with sizes worked
out from the parameters, so that the layout script draws what the schematic says.

Only what the project's cells use: .subckt/.ends, .param (also inside a subcircuit), instance
lines with name=value pairs, {expressions} with max, min, sqrt, ceil, floor, abs, and SPICE
suffixes. Subcircuits of the project are expanded; kit devices (sg13_lv_nmos, sg13_lv_pmos,
rppd, cap_cmim) are kept; cparasitic wire loads are dropped (a drawn cell has real wires).
"""
import math
import re

KIT = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCS = {"max": max, "min": min, "sqrt": math.sqrt, "ceil": math.ceil, "floor": math.floor, "abs": abs}


def number(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    return float(m[1]) * SUFFIX.get(m[2], 1) if m else None


def evaluate(text, scope):
    value = number(text.strip("{}' "))
    if value is not None:
        return value
    src = text.strip().strip("{}'")
    src = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])\b",
                 lambda m: repr(number(m[0])), src.lower())
    names = {k: evaluate(*scope[k]) for k in set(re.findall(r"[a-z_]\w*", src)) if k in scope}
    return eval(src, {"__builtins__": {}}, {**FUNCS, **names})


def read(paths):
    """{subcircuit name: (ports, defaults, params, elements)} from the files."""
    subs, inside = {}, None
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        for line in text.split("\n"):
            line = line.split(";")[0].strip()
            if not line or line[0] == "*":
                continue
            words = re.findall(r"(?:\{[^}]*\}|[^\s{])+", re.sub(r"\s*=\s*", "=", line))
            first = words[0].lower()
            if first == ".subckt":
                inside = (words[1].lower(), [w for w in words[2:] if "=" not in w],
                          dict(w.lower().split("=", 1) for w in words[2:] if "=" in w), [], [])
            elif first == ".ends":
                subs[inside[0]] = inside[1:]
                inside = None
            elif first == ".param" and inside:
                inside[3].extend(w.lower().split("=", 1) for w in words[1:])
            elif inside and first[0] == "x":
                inside[4].append(words)
    return subs


def flatten(subs, top):
    """Flat devices: dicts with name, kind, nets, and w, l (m), ng, c (F) as they apply."""
    found = []

    def walk(name, prefix, nets, given, within=()):
        ports, defaults, params, elements = subs[name]
        scope = {k: (v, {}) for k, v in defaults.items()}
        scope.update(given)
        for key, text in params:
            scope[key] = (text, dict(scope))
        for words in elements:
            plain = [w for w in words[1:] if "=" not in w]
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model = plain[-1].lower()
            inst = prefix + words[0]
            pins = [nets.get(n, prefix + n) for n in plain[:-1]]
            if model == "cparasitic":
                continue
            if model in KIT:
                size = {k: evaluate(v, scope) for k, v in values.items() if k in ("w", "l", "ng", "b", "m")}
                if size.get("m", 1) != 1:
                    raise SystemExit(f"{inst}: m= is not drawn; repeat the instance")
                found.append(dict(name=inst, kind=KIT[model], nets=pins, within=within, **size))
            elif model in subs:
                child = subs[model]
                walk(model, inst + "/", dict(zip(child[0], pins)),
                     {k: (v, dict(scope)) for k, v in values.items()}, within + (model,))
            else:
                raise SystemExit(f"{inst}: {model} is neither a kit device nor a subcircuit here")

    ports = subs[top][0]
    walk(top, "", {p: p for p in ports}, {})
    return ports, found
