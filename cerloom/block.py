# =============================================================================
# block.py  Groups, rows and dummies of the integrator's layout
# =============================================================================
"""The integrator's devices sorted into the groups of its floorplan, by rule.

A device's twin is the device of the same name with a P appended. The loop
and cross-copy devices of both halves each form one common-centroid group
across the axis. The PMOS mirrors form one group for each gate net in each
half, and the NMOS followers and sinks form groups of twin pairs across the
axis. A device whose body is not its type's rail stands alone in its own
well. Twin pairs among the remaining devices form groups of pairs across
the axis, like the sinks. Every device that no rule names (bias, VREF,
enable and the start sequence) goes to one group for each device type.

The rows of each group are the ones that pair.arrange draws, so the dummies
that end every island can be listed here too. sizing writes them into the
schematic, and sign-off LVS compares them with the drawn ones.
"""

import re
from dataclasses import dataclass, field

from . import pair

# -----------------------------------------------------------------------------
# Families, by the base names of their devices
# -----------------------------------------------------------------------------
LOOP = ("M1", "M2", "M3", "M4")
COPY = ("MXD", "MXS")
MIRROR = ("P1", "P1O", "P1X", "P2", "P2C", "P4")
FOLLOWER = ("F1", "F2", "N1", "N2", "MS", "NK")
RAIL = {"nfet": "VSS", "pfet": "VDD"}
DUMMY = re.compile(r"^D[A-Z0-9]+(_\d+)?$")
SIZES_PER_GROUP = 2
DEVICES_PER_GROUP = 8
LONG_ROW = 6             # units; a half's mirror row longer than this folds into two rows


@dataclass
class Group:
    """One ringed group: its rows of units, as pair.arrange takes them."""

    name: str
    kind: str
    rows: list
    fingers: int
    form: str
    matched: list = None          # None: every device is one matched set
    rail: str = ""
    place: str = "centre"         # centre: across the axis; left: its twin group is its mirror image
    twins: list = field(default_factory=list)
    stack: bool = False           # bias: one row per device, the rows stacked in one ring

    @property
    def devices(self):
        return list(dict.fromkeys(name for row in self.rows for name in row))

    @property
    def mirrored(self):
        """True for a group across the axis whose twin nets pair.arrange draws as mirror images."""
        return self.place == "centre" and bool(self.twins) and not self.stack


def twin(name, devices):
    """The twin of name, or None; a name ending in P is the twin of the name without it."""
    if name + "P" in devices:
        return name + "P"
    if name.endswith("P") and name[:-1] in devices:
        return name[:-1]
    return None


def is_dummy(device):
    return bool(DUMMY.match(device.name)) and device.s == device.d and device.g == device.b


def active(devices):
    """The schematic's devices less the dummies that sizing lists."""
    return {name: device for name, device in devices.items() if not is_dummy(device)}


def size(device):
    return (device.l, round(device.finger_w, 6))


def bases(devices, family):
    return [name for name in devices if name in family]


# -----------------------------------------------------------------------------
# Rows of each form
# -----------------------------------------------------------------------------
def across_rows(names, devices):
    """Two point-mirrored rows; the left half holds names and the right half their twins, mirrored."""
    counts = [devices[name].nf for name in names] + [devices[twin(name, devices)].nf for name in names]
    fingers = 2 if all(count % 4 == 0 for count in counts) else 1
    for name in names + [twin(name, devices) for name in names]:
        if devices[name].nf % (2 * fingers):
            raise ValueError(f"{name} has {devices[name].nf} fingers, which two rows cannot share equally")
    left = [name for name in names for _ in range(devices[name].nf // (2 * fingers))]
    right = [twin(name, devices) for name in reversed(names)
             for _ in range(devices[twin(name, devices)].nf // (2 * fingers))]
    top = left + right
    return [top, top[::-1]], fingers


def half_rows(names, devices):
    """Rows of one half's group, one row a size; a row of even finger counts is symmetric and matched."""
    rows, matched, symmetric = [], [], True
    for key in dict.fromkeys(size(devices[name]) for name in names):
        members = [name for name in names if size(devices[name]) == key]
        if all(devices[name].nf % 2 == 0 for name in members):
            left = [name for name in members for _ in range(devices[name].nf // 2)]
            rows.append(left + left[::-1])
            if len(members) > 1:
                matched.append(members)
        else:
            symmetric = False
            largest = max(members, key=lambda name: devices[name].nf)
            units = devices[largest].nf
            others = [name for name in members if name != largest for _ in range(devices[name].nf)]
            rows.append([largest] * (units // 2) + others + [largest] * (units - units // 2))
    if not symmetric:
        matched = []
    if len(rows) == 1 and len(rows[0]) > LONG_ROW:
        # a long row folds into two, the second its point mirror where the first half allows
        half = len(rows[0]) // 2
        first, second = rows[0][:half], rows[0][half:]
        rows = [first, first[::-1]] if second == first[::-1] else [first, second]
    return rows, matched


def chunks(names, devices):
    """names in lists of at most SIZES_PER_GROUP sizes and DEVICES_PER_GROUP devices, twins included."""
    found, current, sizes = [], [], []
    for name in names:
        key = size(devices[name])
        if current and (key not in sizes and len(sizes) == SIZES_PER_GROUP
                        or 2 * (len(current) + 1) > DEVICES_PER_GROUP):
            found.append(current)
            current, sizes = [], []
        current.append(name)
        if key not in sizes:
            sizes.append(key)
    if current:
        found.append(current)
    return found


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
def groups(devices):
    """Every group of the floorplan, from the schematic's devices by rule."""
    devices = active(devices)
    found, taken = [], set()

    def take(group):
        found.append(group)
        taken.update(group.devices)

    def paired(names):
        missing = [name for name in names if twin(name, devices) is None]
        if missing:
            raise ValueError(f"{', '.join(missing)} have no twin in the other half")
        return names

    # loop and cross copy, each one group across the axis
    for label, family in (("loop", LOOP), ("copy", COPY)):
        names = paired(bases(devices, family))
        if names:
            rows, fingers = across_rows(names, devices)
            take(Group(label, devices[names[0]].kind, rows, fingers, "common_centroid",
                       twins=[(name, twin(name, devices)) for name in names], rail="VSS"))

    # PMOS mirrors, one group for each gate net of each half; a lone device pairs with its twin
    mirrors = paired(bases(devices, MIRROR))
    for gate in dict.fromkeys(devices[name].g for name in mirrors):
        names = [name for name in mirrors if devices[name].g == gate]
        if len(names) == 1:
            name = names[0]
            take(Group(f"source_{name.lower()}", "pfet", [[name, twin(name, devices)]], 1, "interdigitated",
                       matched=[], rail="VDD", twins=[(name, twin(name, devices))]))
            continue
        rows, matched = half_rows(names, devices)
        twin_rows = [[twin(name, devices) for name in row] for row in rows]
        form = "common_centroid" if matched else "interdigitated"
        take(Group(f"mirror_{gate.lower()}", "pfet", rows, 1, form, matched=matched, rail="VDD", place="left"))
        take(Group(f"mirror_{gate.lower()}p", "pfet", twin_rows, 1, form,
                   matched=[[twin(name, devices) for name in names] for names in matched], rail="VDD",
                   place="right"))

    # followers and sinks: a device off its type's rail in its own well, the rest as twin pairs across the axis
    followers = paired(bases(devices, FOLLOWER))
    for name in followers:
        device = devices[name]
        if device.b != RAIL[device.kind]:
            for who, place in ((name, "left"), (twin(name, devices), "right")):
                take(Group(f"follower_{who.lower()}", device.kind, [[who]], devices[who].nf, "interdigitated", matched=[],
                           rail=devices[who].b, place=place))
    for kind in RAIL:
        names = [name for name in followers if devices[name].kind == kind and devices[name].b == RAIL[kind]]
        for number, members in enumerate(chunks(names, devices), start=1):
            rows = []
            for key in dict.fromkeys(size(devices[name]) for name in members):
                left = [name for name in members if size(devices[name]) == key]
                rows.append(left + [twin(name, devices) for name in reversed(left)])
            take(Group(f"sinks{number}" if kind == "nfet" else f"sources{number}", kind, rows, 1,
                       "interdigitated", matched=[], rail=RAIL[kind],
                       twins=[(name, twin(name, devices)) for name in members]))

    # twins among the bias, enable and start devices, as pairs across the axis
    rest = [name for name in devices if name not in taken]
    for kind in RAIL:
        names = [name for name in rest if name + "P" in rest and devices[name].kind == kind
                 and devices[name].b == RAIL[kind] and devices[name + "P"].b == RAIL[kind]]
        for number, members in enumerate(chunks(names, devices), start=1):
            rows = []
            for key in dict.fromkeys(size(devices[name]) for name in members):
                left = [name for name in members if size(devices[name]) == key for _ in range(devices[name].nf)]
                rows.append(left + [twin(name, devices) for name in reversed(left)])
            take(Group(f"pairs_{kind[0]}{number}", kind, rows, 1, "interdigitated", matched=[], rail=RAIL[kind],
                       twins=[(name, twin(name, devices)) for name in members]))

    # bias, VREF, enable and start sequence: one group for each device type, other bodies alone
    rest = [name for name in devices if name not in taken]
    for kind in RAIL:
        names = [name for name in rest if devices[name].kind == kind and devices[name].b == RAIL[kind]]
        if names:
            take(Group(f"bias_{kind[0]}", kind, [[name] for name in names], 1, "interdigitated", matched=[],
                       rail=RAIL[kind], stack=True))
    for name in (name for name in rest if name not in taken):
        take(Group(f"alone_{name.lower()}", devices[name].kind, [[name]], 1, "interdigitated", matched=[],
                   rail=devices[name].b, stack=True))
    return found


def islands(group, devices):
    """[(row, islands)] of the group as drawn; a stacked group has one row a device."""
    rows = [([row], devices[row[0]].nf) for row in group.rows] if group.stack else [(group.rows, group.fingers)]
    found = []
    for chosen, fingers in rows:
        members = {name: devices[name] for row in chosen for name in row}
        twins = group.twins if group.mirrored else None
        for row, drawn in zip(chosen, pair.row_islands(members, chosen, fingers, "s", group.rail, 1, twins)):
            found.append((row, drawn))
    return found


# -----------------------------------------------------------------------------
# Dummies
# -----------------------------------------------------------------------------
def dummies(devices):
    """[(name, kind, net, gate, body, w, l, count)] of the dummies on nets other than their gate's.

    Dummies on one net with one gate and one L are parallel, so LVS merges
    them, and each such set is one line of the schematic.
    """
    devices = active(devices)
    merged = {}
    for group in groups(devices):
        for row, drawn in islands(group, devices):
            sample = devices[row[0]]
            for island in drawn:
                for k, (gate, device) in enumerate(island.gates):
                    net = island.columns[k]
                    if device is not None or net == gate:
                        continue
                    key = (sample.kind, net, gate, group.rail, sample.l)
                    width, count = merged.get(key, (0.0, 0))
                    merged[key] = (width + sample.finger_w, count + 1)
    found, names = [], set()
    for (kind, net, gate, body, length), (width, count) in sorted(merged.items()):
        base = "D" + re.sub(r"[^A-Z0-9]", "", net.upper())
        name, number = base, 1
        while name in names or name in devices:
            number += 1
            name = f"{base}_{number}"
        names.add(name)
        found.append((name, kind, net, gate, body, round(width, 6), length, count))
    return found


def dummy_lines(devices, models):
    """Schematic lines of the dummies; models maps a device type to its kit model."""
    lines = ["* dummies that end the layout's islands, from cerloom.block"]
    for name, kind, net, gate, body, width, length, count in dummies(devices):
        lines.append(f"X{name} {net} {gate} {net} {body} {models[kind]} W={width:g} L={length:g} nf={count}")
    return lines if len(lines) > 1 else []


def exempt(devices):
    return [name for name, device in devices.items() if is_dummy(device)]


# -----------------------------------------------------------------------------
# Matching constraints
# -----------------------------------------------------------------------------
def quoted(names):
    return "[" + ", ".join(f'"{name}"' for name in names) + "]"


def constraints_text(devices, source="blocks/integrator/layout.py --constraints"):
    """The block's matching constraints, one [[group]] a group, with the schematic's dummies exempt."""
    lines = [
        "# " + "=" * 77,
        "# matching.toml  Matched groups of the integrator, by the rules of cerloom.block",
        "# " + "=" * 77,
        f"# Generated by {source} from the schematic; not edited.",
        "# A group with matched = [] holds one-finger devices, which share no centroid.",
        f"exempt = {quoted(exempt(devices))}",
    ]
    for group in groups(devices):
        lines += ["", "[[group]]",
                  f'name    = "{group.name}"',
                  f"devices = {quoted(group.devices)}",
                  f'ring    = "{"p" if group.kind == "nfet" else "n"}"',
                  f'form    = "{group.form}"']
        if group.matched is not None:
            lines.append("matched = [" + ", ".join(quoted(names) for names in group.matched) + "]")
    return "\n".join(lines) + "\n"
