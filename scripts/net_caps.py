"""Capacitance on each net of an extracted netlist: the sum of every capacitor that touches the net
(to ground and to other nets alike), as a driver of that net sees it when the others hold still.

    python3 scripts/net_caps.py NETLIST [NET ...]      prints 'NET C_fF' a line, largest first
    python3 scripts/net_caps.py NETLIST --to NET       the capacitance from NET to each other net, largest first

Capacitor lines are 'Cname a b value' (value in farads, or with a SPICE suffix f p n u m). A capacitor
line it cannot read, or a net asked for that no capacitor touches, is an error.
"""

import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    t = text.lower()
    for s, k in SUFFIX.items():
        if t.endswith(s):
            return float(t[:-1]) * k
    return float(t)


def net_caps(text):
    """Returns {net: total capacitance in farads} over the capacitor lines of text."""
    caps = {}
    for n, line in enumerate(text.splitlines(), 1):
        tok = line.split()
        if not tok or not tok[0][0] in "cC":
            continue
        if len(tok) != 4:
            raise ValueError("line %d: a capacitor needs two nets and a value: %s" % (n, line))
        try:
            c = value(tok[3])
        except ValueError:
            raise ValueError("line %d: unreadable capacitance %r" % (n, tok[3])) from None
        for net in {tok[1], tok[2]}:
            caps[net] = caps.get(net, 0.0) + c
    if not caps:
        raise ValueError("no capacitor in the netlist")
    return caps


def partners(text, net):
    """Returns {other net: capacitance in farads between net and it} (a capacitor from net to itself is left out)."""
    out = {}
    net_caps(text)                      # the same checks on every capacitor line
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "cC" and net in tok[1:3] and tok[1] != tok[2]:
            other = tok[2] if tok[1] == net else tok[1]
            out[other] = out.get(other, 0.0) + value(tok[3])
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
