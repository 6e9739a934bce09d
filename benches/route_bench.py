#!/usr/bin/env python3
# =============================================================================
# route_bench.py  Routing time on a grid the size of the integrator
# =============================================================================
"""Twenty-five NMOS pairs drawn by cerloom.pair on a 150 by 150 um area, and
nets between the tracks of different pairs, chosen with a fixed seed. Prints
the processor time of the routing alone and the grid nodes that its searches
took. It gates nothing.

    build/venv/bin/python benches/route_bench.py [NETS ...]
"""

import argparse
import random
import sys
import time

import klayout.db as db

from cerloom import pair, route, tech
from cerloom.device import Canvas, Mos

SEED = 13
AREA = 150.0             # um on each side
GROUPS = 5               # on each side
NETS = (10, 20, 40)


def placed():
    """A cell with GROUPS x GROUPS pairs and the met2 pin of every signal track: (layout, cell, [(x, y)])."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = Canvas(layout, "bench")
    devices = {"MA": Mos("MA", "nfet", 4.0, 1.0, 4, "DA", "GA", "SA", "VSS"),
               "MB": Mos("MB", "nfet", 4.0, 1.0, 4, "DB", "GB", "SB", "VSS")}
    cell, pins = pair.common_centroid(layout, "group", devices, [["MA", "MB", "MB", "MA"]], fingers=2)
    box = cell.dbbox()
    step = AREA / GROUPS
    points = []
    for column in range(GROUPS):
        for row in range(GROUPS):
            dx = tech.snap(column * step + (step - box.width()) / 2 - box.left)
            dy = round((row * step + (step - box.height()) / 2 - box.bottom) / route.PITCH) * route.PITCH
            top.place(cell, dx, dy)
            points += [(x + dx, y + dy) for net, (x, y, _) in pins.items() if net != "VSS"]
    return layout, top.cell, points


def nets(points, count, rng):
    """count nets of two or three pins on distinct tracks."""
    free = list(points)
    rng.shuffle(free)
    found = []
    for index in range(count):
        for _ in range(3 if index % 3 == 0 else 2):
            x, y = free.pop()
            found.append(route.Pin(f"N{index}", "met2", x, y))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/route_bench.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("nets", type=int, nargs="*", default=list(NETS))
    arguments = parser.parse_args(argv)
    print(f"{'nets':>5} {'pins':>5} {'grid nodes':>11} {'searched':>9} {'attempts':>9} {'seconds':>8}")
    for count in arguments.nets:
        layout, cell, points = placed()
        if count + (count + 2) // 3 + count > len(points):
            print(f"route_bench: {count} nets need more than the {len(points)} tracks", file=sys.stderr)
            return 1
        pins = nets(points, count, random.Random(SEED))
        start = time.process_time()
        try:
            router = route.Router(cell, pins)
            routes = router.route([f"N{index}" for index in range(count)])
        except route.RouteError as error:
            print(f"route_bench: {count} nets: {error}", file=sys.stderr)
            return 1
        seconds = time.process_time() - start
        nodes = router.grid.size * len(route.LAYERS)
        print(f"{count:>5} {len(pins):>5} {nodes:>11} {routes.searched:>9} {routes.attempts:>9} {seconds:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
