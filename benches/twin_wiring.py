# =============================================================================
# twin_wiring.py  Wiring capacitance of twin nets in an extracted netlist
# =============================================================================
"""Each net's capacitance is the sum of every capacitor on it, and a net NAME
is compared with its twin NAMEP, or a port pair XN with XP. With --limit,
every pair that differs by more than the limit is printed and the command
fails. Names are compared without case, because Magic writes the block's
inner nets in lower case.

    build/venv/bin/python benches/twin_wiring.py build/signoff/integrator/netlists/translinear_core.spice
    build/venv/bin/python benches/twin_wiring.py --limit 1 build/signoff/integrator/netlists/routed_halves.spice
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$", re.I)


PAST_LIMIT = 3           # exit status when a pair is past the limit; a netlist that cannot be read exits 1


class WiringError(ValueError):
    pass


def net_capacitance(path):
    """{net: farads} summed over every capacitor card of the netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read the netlist ({error})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor card needs two nets and a value: {line.strip()}")
        match = _VALUE.match(words[3])
        if not match:
            raise WiringError(f"{path}:{number}: {words[3]} is not a capacitance")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
        if not value > 0:
            raise WiringError(f"{path}:{number}: capacitance {words[3]} is not above zero")
        for net in words[1:3]:
            found[net] = found.get(net, 0.0) + value
    if not found:
        raise WiringError(f"{path} holds no capacitor")
    return found


def pairs(names):
    """(net, twin) of names: NAME and NAMEP, then XN and XP where neither is in a pair already."""
    by_key = {}
    for name in names:
        if name.lower() in by_key:
            raise WiringError(f"nets {by_key[name.lower()]} and {name} differ only in case")
        by_key[name.lower()] = name
    found = [(key, key + "p") for key in sorted(by_key) if key + "p" in by_key]
    taken = {key for pair in found for key in pair}
    found += [(key, key[:-1] + "p") for key in sorted(by_key) if key.endswith("n") and key[:-1] + "p" in by_key
              and key not in taken and key[:-1] + "p" not in taken]
    return [(by_key[one], by_key[other]) for one, other in found]


def twins(capacitance):
    """[(net, twin, C of net, C of twin, difference in % of the smaller)], greatest difference first; a pair whose
    smaller value is zero differs by 0 % if both are zero, else by infinity."""
    rows = []
    for net, twin in pairs(capacitance):
        one, other = capacitance[net], capacitance[twin]
        smaller = min(one, other)
        difference = abs(one - other) / smaller * 100 if smaller > 0 else (0.0 if one == other else float("inf"))
        rows.append((net, twin, one, other, difference))
    if not rows:
        raise WiringError("no net has a twin NAMEP among " + ", ".join(sorted(capacitance)))
    return sorted(rows, key=lambda row: (-row[4], row[0]))


def beyond(rows, limit):
    """Lines for the rows of twins() whose difference exceeds limit, in %."""
    if not limit > 0:
        raise WiringError(f"the limit of {limit} % is not above zero")
    return [f"{net} and {twin} differ by {difference:.2f} %, more than {limit:g} %"
            for net, twin, _, _, difference in rows if difference > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/twin_wiring.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--limit", type=float, help="largest difference allowed, in %%")
    arguments = parser.parse_args(argv)
    try:
        rows = twins(net_capacitance(arguments.netlist))
        faults = beyond(rows, arguments.limit) if arguments.limit is not None else []
    except WiringError as error:
        print(f"twin_wiring: {error}", file=sys.stderr)
        return 1
    print(f"{'net':>8} {'twin':>8} {'net fF':>10} {'twin fF':>10} {'difference %':>13}")
    for net, twin, one, other, difference in rows:
        print(f"{net:>8} {twin:>8} {one * 1e15:>10.2f} {other * 1e15:>10.2f} {difference:>13.2f}")
    for fault in faults:
        print(f"twin_wiring: {fault}", file=sys.stderr)
    return PAST_LIMIT if faults else 0


if __name__ == "__main__":
    sys.exit(main())
