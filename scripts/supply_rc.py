"""Reduces Magic's resistance extraction of the core (signoff extract with parasitics = "rc") to the netlist
of capacitance only plus the supply nets' wire resistance: the resistors of the kept nets (VSS and VDDA by
default) stay, every other net's resistors are shorted (its sub-nodes joined back into one node named
after the net), and then each drawn device's fingers and the parallel capacitors are merged as
scripts/merge_fingers.py merges Magic's netlist of capacitance only.

    python3 scripts/supply_rc.py IN OUT [--keep VSS,VDDA] [--nodes NODES]

--nodes writes the kept nets' nodes that touch a device, one 'net node' a line (the points whose drop
from the pin is measured; the pin is the node named as the net).

Hazard: Magic names a net's sub-nodes NET__SUFFIX (ext2spice after extresist, as signoff writes it), and a
wire resistor joins two nodes of one net; the net is read from that name. A wire resistor between two nets,
a kept net with no resistor or no device, a line other than a comment, .subckt, .ends, .end, R, C or X,
or more than one .subckt is an error naming the line. A resistor to ground (node 0, signoff's 1e15 ohm ties
of floating nodes) passes through with its node renamed.
"""

import argparse
import importlib.util
import sys
from pathlib import Path

_spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent / "merge_fingers.py")
mf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mf)

NetlistError = mf.NetlistError
SEPARATOR = "__"
GROUND = {"0", "gnd", "gnd!"}


def net_of(node):
    """The net that a node of Magic's resistance extraction belongs to: its name before '__'."""
    return node.split(SEPARATOR, 1)[0]


def element_nodes(tokens, line):
    """(indices of the node tokens, kind) of an R, C or X statement; anything else raises."""
    head = tokens[0][0].lower()
    positional = [i for i, t in enumerate(tokens) if "=" not in t]
    if head in "rc":
        if len(tokens) != 4:
            raise NetlistError(line, f"{tokens[0]} is not '{head.upper()}name node node value'")
        return [1, 2], head
    if head == "x":
        if len(positional) < 3:
            raise NetlistError(line, f"{tokens[0]} has no node or no subcircuit")
        return positional[1:-1], "x"
    raise NetlistError(line, f"element {tokens[0]} is not a resistor, capacitor or instance")


def reduce(text, keep=("VSS", "VDDA")):
    """(netlist, stats, device_nodes): the netlist with only the kept nets' wire resistors, fingers and
    parallel capacitors merged; stats counts; device_nodes {net: sorted nodes of that net on a device}."""
    keep = tuple(keep)
    out, subckts, ports = [], 0, []
    kept_r, shorted_r, to_ground = {net: 0 for net in keep}, 0, 0
    device_nodes = {net: set() for net in keep}
    nodes_seen = {net: set() for net in keep}
    for line, joined, raws in mf.logical_lines(text):
        body = joined.split(" $ ", 1)[0].strip() if not joined.lstrip().startswith("*") else ""
        tokens = body.split()
        if not tokens:
            out.extend(raws)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckts += 1
            if subckts > 1:
                raise NetlistError(line, "more than one .subckt: the core is one flat subcircuit")
            ports = tokens[2:]
            missing = [net for net in keep if net not in ports]
            if missing:
                raise NetlistError(line, f"kept net {', '.join(missing)} is not a port of {tokens[1]}")
            out.append(joined)
            continue
        if head in (".ends", ".end"):
            out.append(joined)
            continue
        if head.startswith("."):
            raise NetlistError(line, f"unexpected control line {tokens[0]}")
        if not subckts:
            raise NetlistError(line, f"element {tokens[0]} outside the .subckt")
        at, kind = element_nodes(tokens, line)
        nets = [net_of(tokens[i]) for i in at]
        if kind == "r":
            ohms = mf.value(tokens[3], line)
            if ohms <= 0:
                raise NetlistError(line, f"resistor {tokens[0]} of {tokens[3]} ohm")
            if any(t.lower() in GROUND for t in tokens[1:3]):
                to_ground += 1
                ends = [t if t.lower() in GROUND or net_of(t) in keep else net_of(t) for t in tokens[1:3]]
                out.append(" ".join([tokens[0]] + ends + [tokens[3]]))
                continue
            if nets[0] != nets[1]:
                raise NetlistError(line, f"wire resistor {tokens[0]} joins two nets, {nets[0]} and {nets[1]}")
            if nets[0] in keep:
                kept_r[nets[0]] += 1
                nodes_seen[nets[0]].update(tokens[1:3])
                out.append(body)
            else:
                shorted_r += 1
            continue
        new = list(tokens)
        for i, net in zip(at, nets):
            if net in keep:
                nodes_seen[net].add(tokens[i])
                if kind == "x":
                    device_nodes[net].add(tokens[i])
            else:
                new[i] = net
        out.append(" ".join(new))
    if not subckts:
        raise NetlistError(1, "no .subckt in the netlist")
    for net in keep:
        if not kept_r[net]:
            raise NetlistError(1, f"kept net {net} has no wire resistor: is this a resistance extraction?")
        if not device_nodes[net]:
            raise NetlistError(1, f"kept net {net} touches no device")
        if net not in nodes_seen[net]:
            raise NetlistError(1, f"kept net {net}: its pin node {net} is on no resistor or device")
    merged, stats = mf.merge("\n".join(out) + "\n")
    stats.update({f"resistors_{net}": kept_r[net] for net in keep})
    stats.update({f"nodes_{net}": len(nodes_seen[net]) for net in keep})
    stats.update(resistors_shorted=shorted_r, resistors_to_ground=to_ground)
    return merged, stats, {net: sorted(nodes) for net, nodes in device_nodes.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--keep", default="VSS,VDDA", help="nets whose resistors stay, separated by commas")
    parser.add_argument("--nodes", help="file for the kept nets' nodes on a device ('net node' a line)")
    args = parser.parse_args(argv)
    keep = [net for net in args.keep.split(",") if net]
    try:
        text = Path(args.source).read_text()
        merged, stats, nodes = reduce(text, keep)
    except (OSError, NetlistError) as error:
        print(f"supply_rc: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(f"* generated by scripts/supply_rc.py from {args.source} (kept: {', '.join(keep)})\n"
                                 + merged)
    if args.nodes:
        Path(args.nodes).write_text("".join(f"{net} {node}\n" for net in keep for node in nodes[net]))
    print(", ".join(f"{k} {v:.6g}" if isinstance(v, float) else f"{k} {v}" for k, v in stats.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
