"""KAPRI PCells, registered as the KLayout library KAPRI."""

import klayout.db as db

from . import geometry, rules, template

LIBRARY_NAME = "KAPRI"


def _layer(layout, spec):
    return layout.layer(*spec)


def _box(cell, layout, spec, x0, y0, x1, y1):
    cell.shapes(_layer(layout, spec)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _um(value):
    return int(round(value * 1000))


# DRAWING FUNCTIONS

def draw_contact_row(cell, layout, x0, x1, yc):
    """Contacts on the site grid along a tap piece, each enclosed by Cnt.c."""
    half = rules.CNT_SIZE // 2
    for x in range(template.TAP_CNT_OFFSET, x1, template.SITE_WIDTH):
        if x - x0 >= rules.CNT_ACT_ENC and x1 - (x + rules.CNT_SIZE) >= rules.CNT_ACT_ENC:
            _box(cell, layout, rules.CONT, x, yc - half, x + rules.CNT_SIZE, yc + half)


def tap_pieces(width, gaps):
    """Pieces of a full-width tap left between the gaps, each large enough for Act.d."""
    pieces, x = [], 0
    for start, end in sorted(gaps):
        if start < x or end > width or end <= start:
            raise ValueError(f"tap gap {start}..{end} nm does not fit a {width} nm tap")
        pieces.append((x, start))
        x = end
    pieces.append((x, width))
    for start, end in pieces:
        if (end - start) * template.TAP_HEIGHT < rules.ACT_AREA:
            raise ValueError(f"tap piece {start}..{end} nm is under the Activ area rule")
    return pieces


def draw_rails(cell, layout, width, vdd_gaps=()):
    """Rails and taps; the VDD tap is left open where a poly bridge crosses it."""
    template.check_width(width)
    half_rail = template.RAIL_WIDTH // 2
    half_tap = template.TAP_HEIGHT // 2
    half_psd = template.TAP_PSD_HEIGHT // 2
    for yc in template.rail_centres():
        _box(cell, layout, rules.METAL1, 0, yc - half_rail, width, yc + half_rail)
        gaps = vdd_gaps if yc == template.MIDDLE else ()
        for start, end in tap_pieces(width, gaps):
            _box(cell, layout, rules.ACTIV, start, yc - half_tap, end, yc + half_tap)
            draw_contact_row(cell, layout, start, end, yc)
        if yc != template.MIDDLE:
            _box(cell, layout, rules.PSD, -template.PSD_SIDE_EXT, yc - half_psd,
                 width + template.PSD_SIDE_EXT, yc + half_psd)


def parse_gaps(text):
    """'1910:2180 2960:3230' in nm to a list of pairs."""
    gaps = []
    for item in text.split():
        start, _, end = item.partition(":")
        if not (start.isdigit() and end.isdigit()):
            raise ValueError(f"tap gap {item!r} is not START:END in nm")
        gaps.append((int(start), int(end)))
    return gaps


def draw_wells(cell, layout, width):
    template.check_width(width)
    ext = template.NWELL_SIDE_EXT
    _box(cell, layout, rules.NWELL, -ext, template.NWELL_SPAN[0], width + ext, template.NWELL_SPAN[1])
    for span in (template.PMOS_PSD_LOWER, template.PMOS_PSD_UPPER):
        _box(cell, layout, rules.PSD, -template.PSD_SIDE_EXT, span[0], width + template.PSD_SIDE_EXT, span[1])
    _box(cell, layout, rules.PR_BOUNDARY, 0, 0, width, template.HEIGHT)


def draw_stack(cell, layout, pattern, width, strip=220):
    """Activ, gates with end caps, contact columns and their Metal1 strips."""
    shape = geometry.stack(pattern, width)
    _box(cell, layout, rules.ACTIV, 0, 0, shape.length, width)
    for x0, x1 in shape.gates:
        _box(cell, layout, rules.GATPOLY, x0, -rules.GAT_ENDCAP, x1, width + rules.GAT_ENDCAP)
    rows = geometry.contact_rows(width)
    for diffusion in shape.diffusions:
        if diffusion.contact is None:
            continue
        for y in rows:
            _box(cell, layout, rules.CONT, diffusion.contact, y, diffusion.contact + rules.CNT_SIZE,
                 y + rules.CNT_SIZE)
        xc = diffusion.centre
        _box(cell, layout, rules.METAL1, xc - strip // 2, rows[0] - rules.M1_CNT_ENDCAP,
             xc + strip // 2, rows[-1] + rules.CNT_SIZE + rules.M1_CNT_ENDCAP)
    return shape


def draw_gate_contact(cell, layout, horizontal=True):
    """A poly landing with one contact and its Metal1, centred on the origin."""
    half = rules.CNT_SIZE // 2
    pad = rules.POLY_PAD // 2
    _box(cell, layout, rules.GATPOLY, -pad, -pad, pad, pad)
    _box(cell, layout, rules.CONT, -half, -half, half, half)
    if horizontal:
        _box(cell, layout, rules.METAL1, -half - rules.M1_CNT_ENDCAP, -half, half + rules.M1_CNT_ENDCAP, half)
    else:
        _box(cell, layout, rules.METAL1, -half, -half - rules.M1_CNT_ENDCAP, half, half + rules.M1_CNT_ENDCAP)


def draw_via1(cell, layout, m1_vertical=True, m2_vertical=True):
    """Via1 with end caps along each wire's direction, centred on the origin."""
    half = rules.V1_SIZE // 2
    m1_side, m1_end = half + rules.V1_M1_ENC, half + rules.V1_M1_ENDCAP
    m2_side, m2_end = half + rules.V1_M2_ENC, half + rules.V1_M2_ENDCAP
    _box(cell, layout, rules.VIA1, -half, -half, half, half)
    if m1_vertical:
        _box(cell, layout, rules.METAL1, -m1_side, -m1_end, m1_side, m1_end)
    else:
        _box(cell, layout, rules.METAL1, -m1_end, -m1_side, m1_end, m1_side)
    if m2_vertical:
        _box(cell, layout, rules.METAL2, -m2_side, -m2_end, m2_side, m2_end)
    else:
        _box(cell, layout, rules.METAL2, -m2_end, -m2_side, m2_end, m2_side)


# PCELL DECLARATIONS

class RailsTaps(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=2)
        self.param("vdd_gaps", self.TypeString, "Openings in the VDD tap, START:END in nm", default="")

    def display_text_impl(self):
        return f"rails_taps(sites={self.sites}, vdd_gaps={self.vdd_gaps})"

    def produce_impl(self):
        draw_rails(self.cell, self.layout, self.sites * template.SITE_WIDTH, parse_gaps(self.vdd_gaps))


class Wells(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=2)

    def display_text_impl(self):
        return f"wells(sites={self.sites})"

    def produce_impl(self):
        draw_wells(self.cell, self.layout, self.sites * template.SITE_WIDTH)


class MosStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("pattern", self.TypeString, "Diffusion and gate pattern", default="c g c")
        self.param("w", self.TypeDouble, "Device width (um)", default=0.74)

    def display_text_impl(self):
        return f"stack({self.pattern}, w={self.w})"

    def produce_impl(self):
        draw_stack(self.cell, self.layout, self.pattern, _um(self.w))


class GateContact(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("horizontal", self.TypeBoolean, "Metal1 end caps left and right", default=True)

    def display_text_impl(self):
        return "gate_contact"

    def produce_impl(self):
        draw_gate_contact(self.cell, self.layout, self.horizontal)


class Via1(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("m1_vertical", self.TypeBoolean, "Metal1 end caps up and down", default=True)
        self.param("m2_vertical", self.TypeBoolean, "Metal2 end caps up and down", default=True)

    def display_text_impl(self):
        return "via1"

    def produce_impl(self):
        draw_via1(self.cell, self.layout, self.m1_vertical, self.m2_vertical)


class KapriLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "KAPRI template PCells for SG13G2"
        self.layout().dbu = rules.DBU
        for name, declaration in (("rails_taps", RailsTaps), ("wells", Wells), ("mos_stack", MosStack),
                                  ("gate_contact", GateContact), ("via1", Via1)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def library():
    global _library
    if _library is None:
        _library = KapriLibrary()
    return _library
