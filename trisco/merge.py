"""Merge an extracted netlist's device pieces into whole devices."""
import argparse
import collections
import pathlib
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
SUMMED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(name, words):
    params = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{name}: unreadable parameter {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise MergeError(f"{name}: no w or l")
    return params


def is_device(words, models, terminals):
    return len(words) > terminals + 1 and words[0][0] in "Xx" and words[terminals + 1] in models


def merge_fingers(lines):
    """The netlist with every set of parallel MOS fingers as one device.

    Fingers are parallel when they share model, gate, bulk, length and the
    same two channel nodes in either order. Widths, junction areas and
    perimeters add, and ng counts the fingers. Every other line is kept.
    """
    groups, kept = {}, []
    for line in lines:
        words = line.split()
        if not is_device(words, MOS, 4):
            kept.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = parameters(words[0], words[6:])
        copies = int(value(params.get("m", "1")))
        fingers = int(value(params.get("ng", "1"))) * copies
        key = (words[5], gate, bulk, tuple(sorted((drain, source))), round(value(params["l"]) * 1e12))
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": words[1:5], "model": words[5], "l": params["l"],
                           "fingers": 0, **{name: 0.0 for name in SUMMED},
                           "extra": {k: v for k, v in params.items()
                                     if k not in SUMMED + ("l", "ng", "m")}}
            kept.append(key)
        group = groups[key]
        for name in SUMMED:
            if name in params:
                group[name] += value(params[name]) * copies
        group["fingers"] += fingers
    if not groups:
        raise MergeError("the netlist has no MOS device")

    out = []
    for item in kept:
        if isinstance(item, tuple):
            group = groups[item]
            fields = [group["name"], *group["nodes"], group["model"], f"w={group['w']:.6g}",
                      f"l={group['l']}", f"ng={group['fingers']}"]
            fields += [f"{name}={group[name]:.6g}" for name in SUMMED[1:] if group[name]]
            fields += [f"{k}={v}" for k, v in group["extra"].items()]
            out.append(" ".join(fields))
        else:
            out.append(item)
    return out, sum(g["fingers"] for g in groups.values()), len(groups)


def ports(lines):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return set(words[2:])
    raise MergeError("the netlist has no subcircuit")


def merge_resistors(lines):
    """The netlist with resistor pieces in series and in parallel as whole resistors.

    A node joins two pieces in series when it is no port and nothing but the
    ends of those two pieces and wiring capacitors touch it. The merged piece
    is as long as both, and each capacitor on the joint goes half to either end
    of the merged resistor. Pieces of equal size between the same two nodes
    then become one resistor with m copies.
    """
    outside = ports(lines)
    pieces, others, capacitors, names = {}, [], [], set()
    for line in lines:
        words = line.split()
        if is_device(words, RESISTORS, 3):
            params = parameters(words[0], words[5:])
            if "m" in params or "b" in params and value(params["b"]) != 0:
                raise MergeError(f"{words[0]}: a piece with m or bends is not merged")
            pieces[words[0]] = {"ends": [words[1], words[2]], "bulk": words[3], "model": words[4],
                                "w": params["w"], "l": value(params["l"])}
            others.append(words[0])
            names.add(words[0])
        elif words and words[0][0] in "Cc" and len(words) == 4:
            capacitors.append([words[0], words[1], words[2], value(words[3])])
        else:
            others.append(line)

    # Nodes touched by anything but a resistor end or a capacitor
    touched = collections.Counter()
    for line in others:
        if line in names:
            continue
        words = line.split()
        if words and not words[0].startswith((".", "*")):
            touched.update(words[1:])
    for piece in pieces.values():
        touched[piece["bulk"]] += 1

    # Join pieces in series, one joint at a time
    joined = 0
    while True:
        ends = collections.defaultdict(list)
        for name, piece in pieces.items():
            for node in piece["ends"]:
                ends[node].append(name)
        joint = next((node for node, names in ends.items()
                      if len(names) == 2 and node not in outside and not touched[node]
                      and names[0] != names[1]), None)
        if joint is None:
            break
        first, second = (pieces[name] for name in ends[joint])
        if (first["model"], first["w"], first["bulk"]) != (second["model"], second["w"], second["bulk"]):
            raise MergeError(f"resistor pieces of unequal kind meet at {joint}")
        far_first = first["ends"][1] if first["ends"][0] == joint else first["ends"][0]
        far_second = second["ends"][1] if second["ends"][0] == joint else second["ends"][0]
        first["ends"], first["l"] = [far_first, far_second], first["l"] + second["l"]
        del pieces[ends[joint][1]]
        moved = []
        for cap in capacitors:
            if cap[1] == cap[2]:
                continue
            for side in (1, 2):
                if cap[side] == joint:
                    other = cap[3 - side]
                    cap[side], cap[3], half = far_first, cap[3] / 2, cap[3] / 2
                    moved.append([f"{cap[0]}_b", far_second, other, half])
        capacitors += moved
        joined += 1

    # Parallel pieces of equal size become one resistor
    groups = {}
    for name, piece in pieces.items():
        key = (piece["model"], piece["bulk"], tuple(sorted(piece["ends"])), piece["w"],
               round(piece["l"] * 1e12))
        groups.setdefault(key, []).append(name)
    first_of = {names[0]: len(names) for names in groups.values()}

    out = []
    for line in others:
        if line in names:
            if line in first_of:
                piece, copies = pieces[line], first_of[line]
                fields = [line, *piece["ends"], piece["bulk"], piece["model"], f"w={piece['w']}",
                          f"l={piece['l'] * 1e6:.6g}u"]
                out.append(" ".join(fields + ([f"m={copies}"] if copies > 1 else [])))
        else:
            out.append(line)
    ends_at = next((i for i, line in enumerate(out) if line.split() and
                    line.split()[0].lower() == ".ends"), len(out))
    # Sum the capacitors between each pair of nodes
    summed = {}
    for name, first, second, farads in capacitors:
        if first != second:
            key = tuple(sorted((first, second)))
            summed.setdefault(key, [name, 0.0])[1] += farads
    out[ends_at:ends_at] = [f"Cw{k} {a} {b} {farads:.6g}"
                            for k, ((a, b), (_, farads)) in enumerate(summed.items())]
    return out, joined, len(groups)


def eliminate_floating(lines):
    """The netlist without the nodes that only capacitors hold.

    Magic leaves a resistor's body as a node tied to ground through 1e15 ohm
    and to its neighbours through wiring capacitors. Each such node is taken
    out by the star-mesh transform, which gives every pair of its neighbours
    C_i C_j / sum(C), so the capacitance between the remaining nodes is
    unchanged at every frequency.
    """
    caps, kept, floating, ties = collections.defaultdict(float), [], set(), {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            if words[1] != words[2]:
                caps[tuple(sorted(words[1:3]))] += value(words[3])
        elif words and words[0][0] in "Rr" and len(words) == 4 and words[2] == "0" \
                and value(words[3]) >= 1e12:
            floating.add(words[1])
            ties[words[1]] = line
        else:
            kept.append(line)

    # Only capacitors may touch a node that goes
    for line in kept:
        words = line.split()
        if words and not words[0].startswith((".", "*")):
            floating -= set(words[1:])
    for node in sorted(floating):
        neighbours = {}
        for pair in [pair for pair in caps if node in pair]:
            other = pair[1] if pair[0] == node else pair[0]
            neighbours[other] = caps.pop(pair)
        total = sum(neighbours.values())
        others = sorted(neighbours)
        for i, first in enumerate(others):
            for second in others[i + 1:]:
                caps[tuple(sorted((first, second)))] += neighbours[first] * neighbours[second] / total

    ends_at = next((i for i, line in enumerate(kept) if line.split() and
                    line.split()[0].lower() == ".ends"), len(kept))
    kept[ends_at:ends_at] = [line for node, line in ties.items() if node not in floating] + \
        [f"Cw{k} {a} {b} {farads:.6g}" for k, ((a, b), farads) in enumerate(sorted(caps.items()))]
    return kept, len(floating)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.netlist)
    try:
        if not source.is_file():
            raise MergeError(f"no netlist at {source}")
        lines = source.read_text().splitlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError(f"{source} has continuation lines, which this merge does not read")
        out, fingers, devices = merge_fingers(lines)
        out, joints, resistors = merge_resistors(out)
        out, floating = eliminate_floating(out)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.merged).write_text("\n".join(out) + "\n")
    print(f"merge: {source.name}: {fingers} fingers into {devices} transistors, "
          f"{joints} resistor joints removed, {resistors} resistors, {floating} floating nodes removed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
