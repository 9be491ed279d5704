# ------------------------------------------------------------------------------
# reduce_extraction.py     merge finger devices of the extracted core
# ------------------------------------------------------------------------------
"""Write the netlist of the drawn core that the benches simulate.

Magic extracts every MOS finger as a device of its own, 348 in the core
against the schematic's 66 multi-finger devices, and ngspice spends most of
a QVCO run evaluating them. Fingers that share all four nets, the model and
the length are one device of the schematic, so they are written back as one
instance with ng fingers and the summed width, junction areas and perimeters
(the kit's MOS subcircuits take given areas as totals). Capacitors between
the same two nets are summed.

The long rppd resistors are drawn as segments joined in metal, and each inner
joint is a node of its own with a thermal node and its share of coupling
capacitance. A chain of segments of one width and bulk whose inner nodes reach
nothing else is written as one rppd of the summed length, as LVS merges it.
That drops the two contact heads of every inner joint, 140 ohm at 0.5 um
against 100 and 200 kohm chains (about 2%), on bias and control lines
alone. Each capacitor on an inner joint is split between the chain's two ends
in proportion to its place along the chain, and a net that only capacitors
touch (472 here, one beside each resistor segment) is replaced by the star-mesh equivalent of its
capacitors, which is exact for them. The npn13G2 devices and everything else are
kept as Magic wrote them.

    python3 layout/reduce_extraction.py MAGIC.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RPPD = "rppd"
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    """Number of a SPICE value such as 9.59u or 1.8221p."""
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(fields, at):
    """name=value items after the model name, every one with its value."""
    params = OrderedDict()
    for item in fields[at + 1:]:
        key, _, text = item.partition("=")
        if not text:
            raise ValueError(f"parameter without a value: {item} in {' '.join(fields)}")
        params[key.lower()] = text
    return params


def parse_mos(fields):
    """Nets, model and parameters of one MOS line, or None for another line."""
    model = next((f for f in fields if f in MOS_MODELS), None)
    if model is None:
        return None
    at = fields.index(model)
    nets = fields[1:at]
    if len(nets) != 4:
        raise ValueError(f"MOS line with {len(nets)} nets: {' '.join(fields)}")
    return nets, model, parameters(fields, at)


def merge_mos(devices):
    """One instance line for fingers that share nets, model and length."""
    (drain, gate, source, bulk), model, first = devices[0]
    width = 0.0
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    fingers = 0
    for (d, _, s, _), _, params in devices:
        width += value(params["w"])
        fingers += int(round(value(params.get("ng", "1"))))
        # a finger drawn the other way round puts its drain area on our source
        swap = d != drain
        for side, other in (("d", "s"), ("s", "d")):
            taken = other if swap else side
            totals["a" + side] += value(params.get("a" + taken, "0"))
            totals["p" + side] += value(params.get("p" + taken, "0"))
    out = [f"w={width * 1e6:.6g}u", f"l={first['l']}", f"ng={fingers}",
           f"ad={totals['ad'] * 1e12:.6g}p", f"as={totals['as'] * 1e12:.6g}p",
           f"pd={totals['pd'] * 1e6:.6g}u", f"ps={totals['ps'] * 1e6:.6g}u"]
    rest = [f"{k}={v}" for k, v in first.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")]
    return f"{drain} {gate} {source} {bulk} {model} " + " ".join(out + rest)


def rppd_fields(fields):
    """Nets and parameters of an rppd line, or None for another line."""
    if RPPD not in fields:
        return None
    at = fields.index(RPPD)
    nets = fields[1:at]
    if len(nets) != 3:
        raise ValueError(f"rppd line with {len(nets)} nets: {' '.join(fields)}")
    params = parameters(fields, at)
    if params.get("b", "0") not in ("0", "0.0"):
        return None
    return nets, params


def merge_chains(resistors, fixed):
    """Chains of rppd segments as (ends, weights of inner nodes, merged lines).

    resistors holds (name, nets, params) of every straight rppd; fixed is the
    set of nets that something other than an rppd end, a capacitor or a float
    resistor touches, or that are ports.
    """
    ends = {}
    for index, (_, nets, params) in enumerate(resistors):
        for net in nets[:2]:
            ends.setdefault(net, []).append(index)

    def inner(net, first, second):
        a, b = resistors[first], resistors[second]
        return (net not in fixed and a[1][2] == b[1][2] and a[2]["w"] == b[2]["w"]
                and a[1][0] != a[1][1] and b[1][0] != b[1][1])

    joints = {net for net, touching in ends.items()
              if len(touching) == 2 and inner(net, *touching)}
    def other_end(index, net):
        first, second = resistors[index][1][:2]
        return second if net == first else first

    def across(net, index):
        return [i for i in ends[net] if i != index][0]

    used = set()
    chains = []
    for start in range(len(resistors)):
        if start in used:
            continue
        # back to the chain's first end
        index, net = start, resistors[start][1][0]
        for _ in range(len(resistors)):
            if net not in joints:
                break
            index = across(net, index)
            net = other_end(index, net)
        else:
            raise ValueError("a closed ring of rppd segments")
        path, nodes = [], [net]
        while True:
            used.add(index)
            path.append(index)
            net = other_end(index, net)
            nodes.append(net)
            if net not in joints:
                break
            index = across(net, index)
        chains.append((path, nodes))
    return chains


def reduce(lines):
    """Reduced netlist lines from Magic's, with counts of what was merged."""
    header, body, tail = [], [], []
    mos = OrderedDict()
    resistors, floats, caps = [], [], []
    inside = False
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text.lower().startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            header.append(text)
            continue
        if text.lower().startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            inside = False
            tail.append(text)
            continue
        if text.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's netlist")
        if not inside:
            header.append(text)
            continue
        fields = text.split()
        kind = fields[0][0].upper()
        if kind == "X":
            parsed = parse_mos(fields)
            if parsed:
                nets, model, params = parsed
                key = (model, frozenset((nets[0], nets[2])), nets[1], nets[3], params["l"])
                mos.setdefault(key, []).append(parsed)
                continue
            parsed = rppd_fields(fields)
            if parsed:
                resistors.append((fields[0],) + parsed)
                continue
        if kind == "C" and len(fields) == 4:
            caps.append((fields[1], fields[2], value(fields[3])))
            continue
        if kind == "R" and len(fields) == 4 and fields[3] == "1e15":
            floats.append(fields)
            continue
        body.append(text)
    if inside or not tail:
        raise ValueError("the netlist has no closed .subckt")

    # nets that a chain may not swallow
    fixed = set(header[-1].split()[2:])
    for devices in mos.values():
        for nets, _, _ in devices:
            fixed.update(nets)
    for text in body:
        fields = text.split()
        fixed.update(f for f in fields[1:] if "=" not in f)
    for _, nets, _ in resistors:
        fixed.add(nets[2])

    # inner joints become weights on the chain's two ends
    weights = {}
    merged = []
    for path, nodes in merge_chains(resistors, fixed):
        first = resistors[path[0]]
        lengths = [value(resistors[i][2]["l"]) for i in path]
        total = sum(lengths)
        params = OrderedDict(first[2])
        params["l"] = f"{total * 1e6:.6g}u"
        merged.append(f"{first[0]} {nodes[0]} {nodes[-1]} {first[1][2]} {RPPD} "
                      + " ".join(f"{k}={v}" for k, v in params.items()))
        run = 0.0
        for index, net in enumerate(nodes[1:-1]):
            run += lengths[index]
            share = run / total
            weights[net] = ((nodes[0], 1 - share), (nodes[-1], share))

    summed = OrderedDict()
    for a, b, farads in caps:
        for net_a, share_a in weights.get(a, ((a, 1.0),)):
            for net_b, share_b in weights.get(b, ((b, 1.0),)):
                if net_a != net_b:
                    pair = tuple(sorted((net_a, net_b)))
                    summed[pair] = summed.get(pair, 0.0) + farads * share_a * share_b

    # a net that only capacitors touch is a series string of them: replaced by
    # its star-mesh equivalent, which is exact for capacitors
    touched = fixed | {n for _, nets, _ in resistors for n in nets}
    for path, nodes in merge_chains(resistors, fixed):
        touched.difference_update(nodes[1:-1])
    floating = {n for pair in summed for n in pair} - touched
    floating.discard("0")
    around = {}
    for (a, b), farads in summed.items():
        around.setdefault(a, {})[b] = farads
        around.setdefault(b, {})[a] = farads
    for net in sorted(floating):
        links = around.pop(net, {})
        total = sum(links.values())
        neighbours = sorted(links)
        for other in neighbours:
            del around[other][net]
        for i, a in enumerate(neighbours):
            for b in neighbours[i + 1:]:
                added = links[a] * links[b] / total
                around[a][b] = around[a].get(b, 0.0) + added
                around[b][a] = around[b].get(a, 0.0) + added
    summed = OrderedDict()
    for a in sorted(around):
        for b, farads in sorted(around[a].items()):
            if a < b:
                summed[(a, b)] = farads

    out = list(header)
    for index, devices in enumerate(mos.values()):
        out.append(f"XM{index} " + merge_mos(devices))
    out.extend(merged)
    out.extend(body)
    out.extend(" ".join(f) for f in floats if f[1] not in weights and f[1] not in floating)
    for index, ((a, b), farads) in enumerate(summed.items()):
        out.append(f"Cw{index} {a} {b} {farads:.6g}")
    out.extend(tail)
    counts = {"fingers": sum(len(d) for d in mos.values()), "mos": len(mos),
              "segments": len(resistors), "rppd": len(merged), "floating": len(floating),
              "magic_ff": sum(c for _, _, c in caps) * 1e15,
              "kept_ff": sum(summed.values()) * 1e15}
    return out, counts


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    out, counts = reduce(lines)
    with open(argv[2], "w") as target:
        target.write("* written by layout/reduce_extraction.py from Magic's extraction\n")
        target.write("\n".join(out) + "\n")
    print("reduce_extraction: {fingers} MOS fingers into {mos} devices, {segments} rppd segments "
          "into {rppd}, {floating} nets of capacitors alone replaced, capacitance {kept_ff:.1f} fF of Magic's {magic_ff:.1f} fF".format(**counts))


if __name__ == "__main__":
    main(sys.argv)
