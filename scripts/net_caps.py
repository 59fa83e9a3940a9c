"""Capacitance on each net of an extracted netlist: the sum of every capacitor that touches the net
(to ground and to other nets alike), as a driver of that net sees it when the others hold still.

    python3 scripts/net_caps.py NETLIST [NET ...]      prints 'NET C_fF' a line, largest first
    python3 scripts/net_caps.py NETLIST --to NET       the capacitance from NET to each other net, largest first

Capacitor lines are 'Cname a b value' (value in farads, or with a SPICE suffix, read as
scripts/merge_fingers.py reads them). A capacitor line it cannot read, or a net asked for that no capacitor
touches, is an error.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import value  # noqa: E402  (the project's SPICE number reader, with its line in errors)


def capacitors(text):
    """(net a, net b, farads) of every capacitor line; an unreadable one is an error naming its line."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or tok[0][0] not in "cC":
            continue
        if len(tok) != 4:
            raise ValueError("line %d: a capacitor needs two nets and a value: %s" % (n, line))
        out.append((tok[1], tok[2], value(tok[3], n)))
    if not out:
        raise ValueError("no capacitor in the netlist")
    return out


def net_caps(text):
    """Returns {net: total capacitance in farads} over the capacitor lines of text."""
    caps = {}
    for a, b, c in capacitors(text):
        for net in {a, b}:
            caps[net] = caps.get(net, 0.0) + c
    return caps


def partners(text, net):
    """Returns {other net: capacitance in farads between net and it} (a capacitor from net to itself is left out)."""
    out = {}
    for a, b, c in capacitors(text):
        if net in (a, b) and a != b:
            other = b if a == net else a
            out[other] = out.get(other, 0.0) + c
    if not out:
        raise ValueError("no capacitor touches net %s" % net)
    return out


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    if len(argv) == 4 and argv[2] == "--to":
        pc = partners(open(argv[1]).read(), argv[3])
        for other in sorted(pc, key=lambda k: -pc[k]):
            print("%s %.1f" % (other, pc[other] * 1e15))
        return
    caps = net_caps(open(argv[1]).read())
    nets = argv[2:] or sorted(caps, key=lambda k: -caps[k])
    for net in nets:
        if net not in caps:
            raise SystemExit("net_caps: no capacitor touches net %s" % net)
        print("%s %.1f" % (net, caps[net] * 1e15))


if __name__ == "__main__":
    main(sys.argv)
