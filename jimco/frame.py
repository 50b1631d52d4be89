"""The row frame: rails, wells, implants and taps on the kit's CoreSite."""

from jimco.drawing import Box, Drawing, DrawingError
from jimco.primitives import tap_strip
from jimco.rules import RULES

SITE_WIDTH = 480
SITE_HEIGHT = 3780
RAIL_WIDTH = 440
TAP_HEIGHT = 300
NWELL_BOTTOM = 1800
IMPLANT_OVERHANG = 70

# The kit's PMOS implant starts at y = 1.76 um; drawing ours there keeps the pSD
# edges of abutted cells in line.
PSD_BOTTOM = 1760

# Device rows that keep the tap strips' rules: the NMOS gate clears the ptap1's pSD
# by pSD.j, and the PMOS gate stays pSD.i inside a pSD that ends pSD.d1 below the ntap1.
NMOS_BOTTOM = TAP_HEIGHT // 2 + RULES.nm("pSD.c1") + RULES.nm("pSD.j")
PMOS_TOP = SITE_HEIGHT - TAP_HEIGHT // 2 - RULES.nm("pSD.d1") - RULES.nm("pSD.i")
PSD_TOP = SITE_HEIGHT - TAP_HEIGHT // 2 - RULES.nm("pSD.d1")


def tap_contacts(width):
    """Tap contacts on the routing columns, x = 240 + 480 k."""
    return [SITE_WIDTH // 2 + SITE_WIDTH * k for k in range(width // SITE_WIDTH)]


def row_frame(name, sites, ptap=True):
    """A new row cell of the given number of sites, with its frame drawn."""
    if sites < 1:
        raise DrawingError("a row cell needs at least one site")
    width = sites * SITE_WIDTH
    drawing = Drawing(name, width, SITE_HEIGHT)

    half = RAIL_WIDTH // 2
    drawing.pin("VSS", "Metal1.drawing", Box(0, -half, width, half))
    drawing.pin("VDD", "Metal1.drawing", Box(0, SITE_HEIGHT - half, width, SITE_HEIGHT + half))

    drawing.add("NWell.drawing", Box(-RULES.nm("NW.e"), NWELL_BOTTOM, width + RULES.nm("NW.e"),
                                     SITE_HEIGHT + TAP_HEIGHT // 2 + RULES.nm("NW.e")))
    drawing.add("pSD.drawing", Box(-IMPLANT_OVERHANG, PSD_BOTTOM, width + IMPLANT_OVERHANG, PSD_TOP))
    tap_strip(drawing, "ntap1", 0, width, SITE_HEIGHT, TAP_HEIGHT, "VDD", tap_contacts(width))
    if ptap:
        tap_strip(drawing, "ptap1", 0, width, 0, TAP_HEIGHT, "VSS", tap_contacts(width))
        implant = TAP_HEIGHT // 2 + RULES.nm("pSD.c1")
        drawing.add("pSD.drawing", Box(-IMPLANT_OVERHANG, -implant, width + IMPLANT_OVERHANG, implant))

    drawing.add("prBoundary.drawing", Box(0, 0, width, SITE_HEIGHT))
    return drawing
