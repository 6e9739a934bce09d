# =============================================================================
# geometry.py  Devices, rings and rows read back from a drawn GDS
# =============================================================================
from dataclasses import dataclass

import klayout.db as db

from cerloom import tech


@dataclass
class Transistor:
    kind: str
    x: float
    y: float
    source: str
    gate: str
    drain: str
    body: str


class Drawn:
    """One top cell of a GDS, flattened, with its MOS devices and nets extracted."""

    def __init__(self, path, top):
        self.layout = db.Layout()
        self.layout.read(str(path))
        cells = [cell for cell in self.layout.each_cell() if cell.name == top]
        if not cells:
            raise ValueError(f"{path} holds no cell {top}")
        self.cell = cells[0]
        self.cell.flatten(True)
        self.numbers = tech.layers()
        self.transistors = self._extract()

    def region(self, name):
        index = self.layout.find_layer(*self.numbers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def _extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layer = {}
        for name in ("nwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li1", "mcon", "met1", "via", "met2",
                     "via2", "met3"):
            index = self.layout.find_layer(*self.numbers[name])
            layer[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        texts = {}
        for name in ("li1.label", "met1.label", "met2.label", "met3.label"):
            index = self.layout.find_layer(*self.numbers[name])
            if index is not None:
                texts[name] = l2n.make_text_layer(index, name)

        well, diff, poly = layer["nwell"], layer["diff"], layer["poly"]
        ndiff = (diff & layer["nsdm"]) - well
        pdiff = (diff & layer["psdm"]) & well
        ntap = (layer["tap"] & layer["nsdm"]) & well
        ptap = (layer["tap"] & layer["psdm"]) - well
        substrate = l2n.make_layer("substrate")
        substrate.insert(self.cell.bbox().enlarged(1000, 1000))
        substrate -= well
        self.layers = {"ndiff": ndiff, "pdiff": pdiff, "ntap": ntap, "ptap": ptap}
        l2n.register(ndiff, "ndiff")
        l2n.register(pdiff, "pdiff")
        l2n.register(ntap, "ntap")
        l2n.register(ptap, "ptap")

        nsd, psd = ndiff - poly, pdiff - poly
        ngate, pgate = ndiff & poly, pdiff & poly
        self.layers |= {"nsd": nsd, "psd": psd}
        l2n.register(nsd, "nsd")
        l2n.register(psd, "psd")
        l2n.register(ngate, "ngate")
        l2n.register(pgate, "pgate")
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": psd, "G": pgate, "P": poly, "W": well})

        for region in (nsd, psd, poly, ntap, ptap, layer["li1"], layer["met1"], layer["met2"], layer["met3"], well, substrate):
            l2n.connect(region)
        for lower, cut, upper in ((nsd, "licon", "li1"), (psd, "licon", "li1"), (poly, "licon", "li1"),
                                  (ntap, "licon", "li1"), (ptap, "licon", "li1"), ("li1", "mcon", "met1"),
                                  ("met1", "via", "met2"), ("met2", "via2", "met3")):
            lower = layer[lower] if isinstance(lower, str) else lower
            l2n.connect(lower, layer[cut])
            l2n.connect(layer[cut], layer[upper])
        l2n.connect(ntap, well)
        l2n.connect(ptap, substrate)
        for name, text in texts.items():
            l2n.connect(layer[name.split(".")[0]], text)
        l2n.extract_netlist()
        self.l2n = l2n

        circuit = l2n.netlist().circuit_by_name(self.cell.name)
        found = []
        for device in circuit.each_device():
            name = lambda terminal: self._net_name(device.net_for_terminal(terminal))
            box = device.trans.disp
            found.append(Transistor(device.device_class().name, box.x, box.y,
                                    name(0), name(1), name(2), name(3)))
        return found

    @staticmethod
    def _net_name(net):
        if net is None:
            return "<open>"
        return net.name or f"<net {net.cluster_id}>"

    def net_at(self, layer_name, x, y):
        """Name of the net of layer_name's shape under the point (x, y) um."""
        net = self.l2n.probe_net(self.layers[layer_name], db.DPoint(x, y))
        return self._net_name(net)

    def rows(self):
        """Transistors grouped by row, each row sorted left to right."""
        rows = {}
        for transistor in self.transistors:
            rows.setdefault(round(transistor.y / tech.DBU), []).append(transistor)
        return [sorted(row, key=lambda t: t.x) for _, row in sorted(rows.items())]

    def gates(self):
        return self.region("poly") & self.region("diff")
