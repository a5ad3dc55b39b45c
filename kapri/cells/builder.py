"""Drawing context for a double-height cell: PCell placement and wiring in half-local nm."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kapri.pcells import geometry, library, rules, template


@dataclass
class PlacedStack:
    gates: list         # (x0, x1)
    contacts: list      # x centre of each contacted diffusion, None for series nodes
    strip: tuple        # half-local y range of the contact strips
    activ: tuple        # half-local (x0, y0, x1, y1)


class Half:
    def __init__(self, builder, upper):
        self.builder = builder
        self.upper = upper

    def y(self, y):
        return template.to_upper(y) if self.upper else y

    def box(self, x0, y0, x1, y1):
        ya, yb = self.y(y0), self.y(y1)
        return db.Box(min(x0, x1), min(ya, yb), max(x0, x1), max(ya, yb))

    def trans(self, x, y):
        if self.upper:
            return db.Trans(db.Trans.M0, db.Vector(x, template.to_upper(y)))
        return db.Trans(db.Vector(x, y))

    def shape(self, spec, x0, y0, x1, y1):
        self.builder.top.shapes(self.builder.layer(spec)).insert(self.box(x0, y0, x1, y1))

    # DEVICES

    def stack(self, pattern, w, x0, y0):
        shape = geometry.stack(pattern, w)
        self.builder.place("mos_stack", {"pattern": pattern, "w": w / 1000}, self.trans(x0, y0))
        rows = geometry.contact_rows(w)
        strip = (y0 + rows[0] - rules.M1_CNT_ENDCAP, y0 + rows[-1] + rules.CNT_SIZE + rules.M1_CNT_ENDCAP)
        return PlacedStack(
            gates=[(x0 + a, x0 + b) for a, b in shape.gates],
            contacts=[None if d.contact is None else x0 + d.centre for d in shape.diffusions],
            strip=strip,
            activ=(x0, y0, x0 + shape.length, y0 + w),
        )

    def gate_contact(self, xc, yc, horizontal=True):
        self.builder.place("gate_contact", {"horizontal": horizontal}, self.trans(xc, yc))

    def via1(self, xc, yc, m1_vertical=True):
        self.builder.place("via1", {"m1_vertical": m1_vertical, "m2_vertical": True}, self.trans(xc, yc))

    def jumper(self, x, y0, y1):
        """A vertical Metal2 jumper inside this half."""
        self.via1(x, y0)
        self.via1(x, y1)
        self.m2(x - rules.M2_WIDTH // 2, y0, x + rules.M2_WIDTH // 2, y1)

    # WIRING

    def poly(self, x0, y0, x1, y1):
        self.shape(rules.GATPOLY, x0, y0, x1, y1)

    def m1(self, x0, y0, x1, y1):
        self.shape(rules.METAL1, x0, y0, x1, y1)

    def m2(self, x0, y0, x1, y1):
        self.shape(rules.METAL2, x0, y0, x1, y1)

    def label(self, text, x, y, spec=rules.METAL1_TEXT):
        self.builder.text(text, x, self.y(y), spec)

    def pin(self, name, x0, y0, x1, y1):
        self.m1(x0, y0, x1, y1)
        self.shape(rules.METAL1_PIN, x0, y0, x1, y1)
        self.label(name, (x0 + x1) // 2, (y0 + y1) // 2)


class CellBuilder:
    def __init__(self, name, sites):
        self.name = name
        self.width = sites * template.SITE_WIDTH
        self.layout = db.Layout()
        self.layout.dbu = rules.DBU
        library.library()
        self.top = self.layout.create_cell(name)
        self.sites = sites
        self.vdd_gaps = []
        self.place("wells", {"sites": sites}, db.Trans())
        self.lower = Half(self, upper=False)
        self.upper = Half(self, upper=True)
        self._rail_pins()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def place(self, pcell, params, trans):
        variant = self.layout.create_cell(pcell, library.LIBRARY_NAME, params)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} is missing from library {library.LIBRARY_NAME}")
        self.top.insert(db.CellInstArray(variant.cell_index(), trans))

    def bridge(self, x, lower_y, upper_y):
        """A poly line under the VDD rail from a gate contact in the lower half to one in the upper half.

        Metal2 never crosses a rail, because the router's power grid drops via stacks with Metal2
        pads on the rails wherever a strap crosses, whatever the cell holds there.
        """
        half = rules.GAT_LENGTH // 2
        self.lower.gate_contact(x, lower_y, horizontal=False)
        self.upper.gate_contact(x, upper_y, horizontal=False)
        self.top.shapes(self.layer(rules.GATPOLY)).insert(
            db.Box(x - half, lower_y, x + half, template.to_upper(upper_y)))
        clearance = half + rules.GAT_ACT_SPACE
        self.vdd_gaps.append((x - clearance, x + clearance))

    def text(self, text, x, y, spec=rules.METAL1_TEXT):
        self.top.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def _rail_pins(self):
        half = template.RAIL_WIDTH // 2
        for yc, net in zip(template.rail_centres(), template.rail_nets()):
            self.top.shapes(self.layer(rules.METAL1_PIN)).insert(db.Box(0, yc - half, self.width, yc + half))
            self.text(net, self.width // 2, yc)

    def write(self, path):
        gaps = " ".join(f"{start}:{end}" for start, end in sorted(self.vdd_gaps))
        self.place("rails_taps", {"sites": self.sites, "vdd_gaps": gaps}, db.Trans())
        self.top.flatten(-1, True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
