# =============================================================================
# twin_junctions.py  Junction areas of twin nets in an extracted netlist
# =============================================================================
"""Junction areas of twin nets, and the netlist with each twin pair's made equal.

Magic extracts a drawing and its mirror image with different source and
drain areas on devices whose source and drain are one net, so twin nets of a
mirror-symmetric block carry different junction areas. A net's
junction area is the sum of ad and as over the device terminals on it whose
body is another net, since a junction to the net itself holds no charge. With
--equal, each group of devices (model, size, gate, body and nets) is paired
with its twin group on the twin nets, and the two get the mean of their
areas and perimeters, net by net, shared equally among the group's terminals
on that net. Nets are twins as in twin_wiring.py.

    build/venv/bin/python benches/twin_junctions.py build/signoff/integrator/netlists/integrator.spice
    build/venv/bin/python benches/twin_junctions.py CELLS.spice --equal EQUAL.spice
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twin_wiring import WiringError, pairs, twins  # noqa: E402

JUNCTION = ("ad", "pd", "as", "ps")


class JunctionError(ValueError):
    pass


def devices(text, name="netlist"):
    """[(line index, words, {parameter: value})] of every device line that carries junction areas."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(word.startswith("ad=") for word in words):
            continue
        try:
            params = dict(word.split("=", 1) for word in words[6:])
            values = {key: float(params[key]) for key in JUNCTION + ("w", "l")}
        except (KeyError, ValueError):
            raise JunctionError(f"{name}:{index + 1}: a device needs w, l, ad, pd, as and ps: {line.strip()}") from None
        if len(words) < 7 or any(value < 0 for value in values.values()):
            raise JunctionError(f"{name}:{index + 1}: not a device of four nets and a model: {line.strip()}")
        found.append((index, words, params))
    if not found:
        raise JunctionError(f"{name} holds no device with source and drain areas")
    return found


def junctions(found):
    """{net: um2} of ad and as summed over the terminals on each net whose device's body is another net."""
    areas = defaultdict(float)
    for _, words, params in found:
        for net, area in ((words[1], "ad"), (words[3], "as")):
            areas[net] += float(params[area]) if words[4] != net else 0.0
    return dict(areas)


def twin_map(nets):
    """{net: twin} both ways, for the twin pairs among nets."""
    mapping = {}
    for one, other in pairs(nets):
        mapping[one], mapping[other] = other, one
    return mapping


def equal(text, name="netlist"):
    """text with each twin pair of device groups given the mean of their junction areas; (text, devices changed)."""
    found = devices(text, name)
    nets = {net for _, words, _ in found for net in words[1:5]}
    mapping = twin_map(nets)
    twin = lambda net: mapping.get(net, net)
    groups = defaultdict(list)
    for index, words, params in found:
        groups[(words[5], words[2], words[4], params["w"], params["l"], frozenset((words[1], words[3])))].append(index)
    by_index = {index: (words, params) for index, words, params in found}

    def totals(indices, rename):
        sums = defaultdict(lambda: [0.0, 0.0])
        counts = defaultdict(int)
        for index in indices:
            words, params = by_index[index]
            for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                sums[rename(net)][0] += float(params[area])
                sums[rename(net)][1] += float(params[perimeter])
                counts[rename(net)] += 1
        return sums, counts

    lines = text.splitlines()
    changed, done = 0, set()
    for key, indices in groups.items():
        model, gate, body, width, length, ends = key
        other = (model, twin(gate), twin(body), width, length, frozenset(twin(net) for net in ends))
        if other == key or key in done:
            continue
        if other not in groups or len(groups[other]) != len(indices):
            raise JunctionError(f"{name}: the devices of {model} {width}/{length} on {', '.join(sorted(ends))} "
                                f"have no twins of the same count on {', '.join(sorted(other[5]))}")
        done.update((key, other))
        mine, theirs = totals(indices, lambda net: net), totals(groups[other], twin)
        mean = {net: [(mine[0][net][k] + theirs[0][net][k]) / 2 for k in (0, 1)] for net in mine[0]}
        for members, rename, counts in ((indices, lambda net: net, mine[1]), (groups[other], twin, theirs[1])):
            for index in members:
                words, params = by_index[index]
                for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                    share = mean[rename(net)]
                    params[area] = f"{share[0] / counts[rename(net)]:.6g}"
                    params[perimeter] = f"{share[1] / counts[rename(net)]:.6g}"
                lines[index] = " ".join(words[:6] + [f"{k}={v}" for k, v in params.items()])
                changed += 1
    return "\n".join(lines) + "\n", changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/twin_junctions.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--equal", type=Path, metavar="OUT", help="write the netlist with twin junctions made equal")
    arguments = parser.parse_args(argv)
    try:
        try:
            text = arguments.netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise JunctionError(f"{arguments.netlist}: cannot read the netlist ({error})") from None
        rows = twins(junctions(devices(text, arguments.netlist)))
        if arguments.equal:
            written, changed = equal(text, arguments.netlist)
            arguments.equal.write_text(written)
    except (JunctionError, WiringError) as error:
        print(f"twin_junctions: {error}", file=sys.stderr)
        return 1
    print(f"{'net':>8} {'twin':>8} {'net um2':>10} {'twin um2':>10} {'difference %':>13}")
    for net, twin, one, other, difference in rows:
        print(f"{net:>8} {twin:>8} {one:>10.3f} {other:>10.3f} {difference:>13.2f}")
    if arguments.equal:
        print(f"{arguments.equal}: {changed} devices given their twins' mean junction areas")
    return 0


if __name__ == "__main__":
    sys.exit(main())
