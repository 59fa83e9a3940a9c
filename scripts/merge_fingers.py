"""Reduces a flat netlist extracted by Magic (ext2spice) by merging the parallel fingers of each MOS
device into one instance, and parallel capacitors between the same two nets into one capacitor.

    python3 scripts/merge_fingers.py IN OUT

The IHP PSP wrapper (sg13_lv_nmos, sg13_lv_pmos) takes w as the total width over nf = ng fingers, so a
merged instance with w = the sum of the fingers' widths and ng = their finger count (ad, as, pd, ps
summed) describes exactly the same fingers. Hazard, mismatch: ngspice draws one mismatch sample per
instance, so the merged instance carries the statistics of its whole area (sigma over sqrt(w l) of the
total), which is what the independent fingers give to first order; their sample-to-sample spread inside
one device is lost.

Fingers are parallel when they sit in the same subcircuit with equal model, gate, bulk, l, m and
per-finger width w/ng (1e-12 relative), the same {drain, source} pair in either order, and equal values
of every other parameter except w, ng, ad, as, pd, ps (pre_layout, missing meaning the kit's default 1,
must be equal too and is written as the members' value). A finger whose drain is the first finger's
source gives its as/ps to the merged ad/pd. A group of one keeps its line unchanged; other devices
pass through unchanged, in order. Numbers are written in plain exponent form (1.2e-05), never with a
suffix. An unreadable line, value or subcircuit, or an input with no MOS, is an error naming the line.
"""

import math
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
SUMMED = ("w", "ng") + GEOMETRY
REL = 1e-12                 # per-finger w and l are equal within this relative difference
CAP_REL = 1e-9              # total capacitance in and out must agree within this

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class NetlistError(ValueError):
    """A line of the netlist that cannot be read; the message starts with its line number."""

    def __init__(self, line, message):
        super().__init__(f"line {line}: {message}")
        self.line = line


def value(text, line):
    """A SPICE number (suffix f p n u m k meg g t, or an exponent) as a float; anything else raises."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(line, f"cannot read the value {text!r}")
    number = float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise NetlistError(line, f"value {text!r} is not finite")
    return number


def number(x):
    """Plain exponent form with 12 significant digits, which no reader takes for a suffix."""
    return f"{x:.12g}"


def close(a, b):
    return abs(a - b) <= REL * max(abs(a), abs(b))


def logical_lines(text):
    """(first line number, joined text, physical lines) for each statement; '+' lines continue one."""
    out = []
    for number_, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not out or out[-1][1].lstrip()[:1] in ("", "*"):
                raise NetlistError(number_, "continuation line with nothing to continue")
            first, joined, raws = out[-1]
            out[-1] = (first, joined + " " + raw[1:], raws + [raw])
        else:
            out.append((number_, raw, [raw]))
    return out


def parse_mos(tokens, line):
    """A MOS X line as a dict: name, d g s b, model, params (lower-case names, floats)."""
    if len(tokens) < 6 or "=" in "".join(tokens[:6]):
        raise NetlistError(line, "MOS instance needs a name, four terminals and a model")
    params = {}
    for token in tokens[6:]:
        key, sep, text = token.partition("=")
        if not sep or not key or not text:
            raise NetlistError(line, f"cannot read the MOS parameter {token!r}")
        key = key.lower()
        if key in params:
            raise NetlistError(line, f"parameter {key} given twice")
        params[key] = value(text, line)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(line, f"MOS instance without {key}")
    params.setdefault("ng", 1.0)
    if params["ng"] < 1 or params["ng"] != round(params["ng"]):
        raise NetlistError(line, f"ng={params['ng']} is not a whole finger count")
    if params["w"] <= 0 or params["l"] <= 0:
        raise NetlistError(line, "MOS instance with a width or length not above zero")
    name, d, g, s, b, model = tokens[:6]
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model.lower(), "params": params, "line": line}


def statements(text):
    """Every statement classified: ('mos' | 'cap' | 'pass', line, physical lines, parsed, subckt), where
    subckt counts the .subckt blocks from 1 (0 outside any)."""
    out = []
    subckt, count = None, 0     # (name, line) of the open .subckt; .subckt blocks so far
    for line, joined, raws in logical_lines(text):
        body = re.split(r"\s\$(?:\s|$)", joined, 1)[0] if not joined.lstrip().startswith("*") else ""
        tokens = re.sub(r"\s*=\s*", "=", body).split()
        head = tokens[0].lower() if tokens else ""
        kind, parsed = "pass", None
        if not tokens or head.startswith("*"):
            pass
        elif head == ".subckt":
            if subckt:
                raise NetlistError(line, f".subckt inside .subckt {subckt[0]} of line {subckt[1]}")
            if len(tokens) < 2:
                raise NetlistError(line, ".subckt without a name")
            subckt, count = (tokens[1], line), count + 1
        elif head == ".ends":
            if not subckt:
                raise NetlistError(line, ".ends without a .subckt")
            subckt = None
        elif head == ".end":
            if subckt:
                raise NetlistError(line, f".end before the .ends of .subckt {subckt[0]} of line {subckt[1]}")
        elif head.startswith("."):
            pass
        elif not subckt:
            raise NetlistError(line, f"device {tokens[0]} outside a .subckt")
        elif head.startswith("x"):
            if len(tokens) < 3:
                raise NetlistError(line, "X instance with too few tokens")
            positional = [t for t in tokens if "=" not in t]
            at = [i for i, t in enumerate(positional) if t.lower() in MOS_MODELS]
            if at and at[0] != 5:
                raise NetlistError(line, f"MOS model {positional[at[0]]} after {at[0] - 1} terminals, not 4")
            if at:
                kind, parsed = "mos", parse_mos(tokens, line)
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(line, "capacitor is not 'Cname net net value'")
            kind, parsed = "cap", {"name": tokens[0], "nets": frozenset(tokens[1:3]), "a": tokens[1],
                                   "b": tokens[2], "c": value(tokens[3], line)}
        out.append((kind, line, raws, parsed, count if subckt else 0))
    if subckt:
        raise NetlistError(subckt[1], f".subckt {subckt[0]} has no .ends")
    return out


def oriented(mos, d):
    """The finger's summed parameters seen with its drain on net d (ad/pd swap with as/ps if needed)."""
    p = dict(mos["params"])
    if mos["d"] != d:
        p["ad"], p["as"] = p.get("as"), p.get("ad")
        p["pd"], p["ps"] = p.get("ps"), p.get("pd")
    return p


def key(mos, subckt):
    """Everything that must be exactly equal for two fingers to be parallel."""
    p = mos["params"]
    extras = tuple(sorted((k, v) for k, v in p.items() if k not in SUMMED + ("l", "m", "pre_layout")))
    return (subckt, mos["model"], mos["g"], mos["b"], frozenset((mos["d"], mos["s"])),
            p.get("m", 1.0), p.get("pre_layout", 1.0), tuple(k in p for k in GEOMETRY), extras)


def joinable(group, mos):
    first = group[0]["params"]
    p = mos["params"]
    return close(first["l"], p["l"]) and close(first["w"] / first["ng"], p["w"] / p["ng"])


def merged_line(group):
    first = group[0]
    total = {k: 0.0 for k in SUMMED if k in first["params"]}
    for mos in group:
        p = oriented(mos, first["d"])
        for k in total:
            total[k] += p[k]
    p = first["params"]
    words = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"],
             f"w={number(total['w'])}", f"l={number(p['l'])}", f"ng={int(round(total['ng']))}"]
    words += [f"{k}={number(total[k])}" for k in GEOMETRY if k in total]
    if any("m" in mos["params"] for mos in group):
        words.append(f"m={number(p.get('m', 1.0))}")
    words += [f"{k}={number(v)}" for k, v in key(first, None)[-1]]
    words.append(f"pre_layout={number(p.get('pre_layout', 1.0))}")
    return " ".join(words)


def totals(items):
    """Width times m and summed ad+as, pd+ps by connection and model; total capacitance."""
    mos, cap = {}, 0.0
    for kind, _, _, parsed, subckt in items:
        if kind == "mos":
            p = parsed["params"]
            k = (subckt, parsed["model"], parsed["g"], parsed["b"], frozenset((parsed["d"], parsed["s"])))
            m = p.get("m", 1.0)
            old = mos.get(k, (0.0, 0.0, 0.0))
            mos[k] = (old[0] + m * p["w"], old[1] + m * (p.get("ad", 0) + p.get("as", 0)),
                      old[2] + m * (p.get("pd", 0) + p.get("ps", 0)))
        elif kind == "cap":
            cap += parsed["c"]
    return mos, cap


def merge(text: str) -> tuple[str, dict]:
    """The reduced netlist and its counts: fingers, devices, capacitors_in, capacitors_out, cap_in and
    cap_out (total capacitance in farads). Raises NetlistError on an unreadable line or no MOS."""
    items = statements(text)
    fingers = sum(kind == "mos" for kind, *_ in items)
    if not fingers:
        raise NetlistError(1, "no MOS instance (sg13_lv_nmos, sg13_lv_pmos) in the netlist")
    groups, buckets, caps, owner = [], {}, {}, {}
    for index, (kind, _, _, parsed, subckt) in enumerate(items):
        if kind == "mos":
            bucket = buckets.setdefault(key(parsed, subckt), [])
            group = next((g for g in bucket if joinable(g, parsed)), None)
            if group is None:
                group = [parsed]
                bucket.append(group)
                groups.append(group)
                owner[index] = group
            else:
                group.append(parsed)
        elif kind == "cap":
            k = (subckt, parsed["nets"])
            if k in caps:
                caps[k]["c"] += parsed["c"]
            else:
                caps[k] = owner[index] = {**parsed}
    out = []
    for index, (kind, _, raws, parsed, _) in enumerate(items):
        if kind == "pass":
            out.extend(raws)
        elif index not in owner:
            continue
        elif kind == "mos":
            out.extend(raws if len(owner[index]) == 1 else [merged_line(owner[index])])
        else:
            c = owner[index]
            out.extend(raws if c["c"] == parsed["c"] else [f"{c['name']} {c['a']} {c['b']} {number(c['c'])}"])
    result = "\n".join(out) + "\n"

    check = statements(result)
    (mos_in, cap_in), (mos_out, cap_out) = totals(items), totals(check)
    if abs(cap_out - cap_in) > CAP_REL * abs(cap_in):
        raise AssertionError(f"total capacitance {cap_in:.6g} F in, {cap_out:.6g} F out")
    if mos_in.keys() != mos_out.keys() or any(
            abs(a - b) > CAP_REL * max(abs(a), abs(b)) for k in mos_in for a, b in zip(mos_in[k], mos_out[k])):
        raise AssertionError("MOS width or diffusion totals changed by the merge")
    stats = {"fingers": fingers, "devices": sum(kind == "mos" for kind, *_ in check),
             "capacitors_in": sum(kind == "cap" for kind, *_ in items),
             "capacitors_out": sum(kind == "cap" for kind, *_ in check), "cap_in": cap_in, "cap_out": cap_out}
    return result, stats


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 scripts/merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as f:
            result, stats = merge(f.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as f:
        f.write(f"* generated by scripts/merge_fingers.py from {source}\n" + result)
    print(f"capacitance in {stats['cap_in']:.6e} F, out {stats['cap_out']:.6e} F", file=sys.stderr)
    print(f"fingers {stats['fingers']} -> devices {stats['devices']}, "
          f"capacitors {stats['capacitors_in']} -> {stats['capacitors_out']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
