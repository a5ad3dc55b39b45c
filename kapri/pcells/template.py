"""The double-height template: rails, taps, wells and implants, in nm."""

from . import rules

SITE_WIDTH = 480
SITE_NAME = "kapri_double"
HEIGHT = 7560
MIDDLE = HEIGHT // 2

# RAILS AND TAPS
RAIL_WIDTH = 440
TAP_HEIGHT = 300
TAP_PSD_HEIGHT = 360
TAP_CNT_OFFSET = 160       # tap contact from each site's left edge
PSD_SIDE_EXT = 70
NWELL_SIDE_EXT = 240

# WELLS AND IMPLANTS, WHOLE CELL
NWELL_SPAN = (1750, 5810)
PMOS_PSD_LOWER = (1760, 3600)
PMOS_PSD_UPPER = (HEIGHT - PMOS_PSD_LOWER[1], HEIGHT - PMOS_PSD_LOWER[0])

# DEVICE WINDOWS, HALF-LOCAL (lower half upright; the upper half is its mirror)
NMOS_WINDOW = (360, 1440)
PMOS_WINDOW = (2060, 3420)
INNER_M1_WINDOW = (RAIL_WIDTH // 2 + rules.M1_WIDE_SPACE, MIDDLE - RAIL_WIDTH // 2 - rules.M1_WIDE_SPACE)

# METAL2 TRACKS OF THE ROUTER
TRACK_PITCH = 420
TRACK_OFFSETS = tuple(range(0, TRACK_PITCH, 60))


def rail_centres():
    return (0, MIDDLE, HEIGHT)


def rail_nets():
    return ("VSS", "VDD", "VSS")


def check_width(width):
    if width <= 0 or width % SITE_WIDTH:
        raise ValueError(f"cell width {width} nm is not a whole number of {SITE_WIDTH} nm sites")
    return width // SITE_WIDTH


def to_upper(y):
    """Half-local y to the upper half, which is flipped about the VDD rail."""
    return HEIGHT - y


def kit_numbers(gds, cell="sg13g2_inv_1"):
    """Rails, taps and NWell of one kit row cell, read from the kit's GDS, in nm."""
    import os

    import klayout.db as db

    if not os.path.isfile(gds):
        raise FileNotFoundError(f"kit GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"kit GDS {gds} cannot be read: {error}") from None
    if not layout.has_cell(cell):
        raise ValueError(f"kit GDS {gds} has no cell {cell}")
    top = layout.cell(cell)

    def boxes(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return []
        return [shape.bbox() for shape in top.shapes(index).each()]

    outline = boxes(rules.PR_BOUNDARY)
    if len(outline) != 1:
        raise ValueError(f"cell {cell} of {gds} has no single prBoundary")
    width = outline[0].width()
    rails = sorted((box.bottom, box.top) for box in boxes(rules.METAL1_PIN)
                   if box.width() == width and box.height() == RAIL_WIDTH)
    taps = sorted((box.bottom, box.top) for box in boxes(rules.ACTIV) if box.width() == width)
    wells = [(box.bottom, box.top, box.left) for box in boxes(rules.NWELL)]
    if len(rails) != 2 or len(taps) != 2 or len(wells) != 1:
        raise ValueError(f"cell {cell} of {gds} does not have two rails, two taps and one NWell")
    return {"rails": rails, "taps": taps, "nwell": wells[0][:2], "nwell_side": -wells[0][2]}
