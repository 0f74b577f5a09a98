"""Double-height frame"""

import math

import klayout.db as db

SITE_WIDTH = 480
ROW_HEIGHT = 3780
CELL_HEIGHT = 2 * ROW_HEIGHT
RAIL_WIDTH = 440
NWELL_EDGE = 1750
EDGE_ACTIV = 105
EDGE_PSD = 70

# Kit cells draw their PMOS implant from y = 1.76 um and up to 0.16 um past
# their sides, as tests/test_kit_neighbours.py checks on the kit's GDS.  Their
# n+ Activ comes to 0.11 um from a side, and to 0.206 um from the side beside
# an implant tab from 1.60 um (sg13g2_and3_2), which keeps pSD.d.  The kit
# cells with these figures are named in library.abuts, so that the kit's deck
# judges them beside every cell in the sign-off's abutment check.
NEIGHBOUR_BAND = 1760
NEIGHBOUR_IMPLANT = 160
TAB_BOTTOM = 1600


class LayoutError(Exception):
    pass


class Geometry:
    """Coordinates of the lower row in nm, derived from the kit's rules.

    The upper row is the mirror image about the middle rail.  NMOS devices sit
    below their heads and PMOS devices above theirs, so both gate heads face
    the NWell edge and the channel between the two rings.
    """

    def __init__(self, rules):
        n = rules.nm
        self.rules = rules
        self.grid = n("grid")
        self.contact = n("Cnt_a")
        self.contact_space = n("Cnt_b")
        self.activ_over_contact = n("Cnt_c")
        self.poly_over_contact = n("Cnt_d")
        self.poly_contact_to_activ = n("Cnt_e")
        self.contact_to_gate = n("Cnt_f")
        self.endcap = n("Gat_c")
        self.poly_to_activ = n("Gat_d")
        self.activ_min = n("Act_a")
        self.activ_extension = n("Act_c")
        self.activ_space = n("Act_b")
        self.psd_width = n("pSD_a")
        self.psd_space = n("pSD_b")
        self.psd_over_pactiv_nwell = n("pSD_c")
        self.psd_over_pactiv = n("pSD_c1")
        self.psd_to_nactiv = n("pSD_d")
        self.psd_to_nactiv_nwell = n("pSD_d1")
        self.psd_over_pgate = n("pSD_i")
        self.psd_to_ngate = n("pSD_j")
        self.nwell_over_tie = n("NW_e")
        self.nwell_to_ptie = n("NW_f")
        self.metal1_width = n("M1_a")
        self.metal1_space = n("M1_b")
        self.metal1_endcap = n("M1_c1")
        self.via1 = n("V1_a")
        self.metal1_over_via1 = n("V1_c1")
        self.metal1_beside_via1 = n("V1_c")
        self.metal2_width = n("Mn_a")
        self.metal2_over_via1 = n("Mn_c1")
        self.metal2_beside_via1 = n("Mn_c")

        # rail ties
        self.tie_half = self.contact // 2 + self.activ_over_contact
        self.tie_psd_half = self.tie_half + self.psd_over_pactiv

        # NMOS ring segment facing the NWell edge, its head and activ
        self.n_ring_top = NWELL_EDGE - self.nwell_to_ptie
        self.n_ring_bottom = self.n_ring_top - self.activ_min
        self.n_head_top = self.n_ring_bottom - self.poly_to_activ
        self.n_pad_top = self.n_head_top - self.poly_over_contact
        self.n_pad_bottom = self.n_pad_top - self.contact
        self.n_head_bottom = self.n_pad_bottom - self.poly_over_contact
        self.n_activ_top = self.n_pad_bottom - self.poly_contact_to_activ
        self.n_activ_floor = self.tie_psd_half + self.psd_to_ngate

        # PMOS ring segment facing the NWell edge, its head and activ
        self.p_ring_bottom = NWELL_EDGE + self.nwell_over_tie
        self.p_ring_top = self.p_ring_bottom + self.activ_min
        self.p_head_bottom = self.p_ring_top + self.poly_to_activ
        self.p_pad_bottom = self.p_head_bottom + self.poly_over_contact
        self.p_pad_top = self.p_pad_bottom + self.contact
        self.p_head_top = self.p_pad_top + self.poly_over_contact
        self.p_activ_bottom = self.p_pad_top + self.poly_contact_to_activ
        self.p_psd_top = ROW_HEIGHT - self.tie_half - self.psd_to_nactiv_nwell
        self.p_activ_ceiling = self.p_psd_top - self.psd_over_pgate
        self.p_psd_bottom = self.p_activ_bottom - self.psd_over_pgate

        self.channel_middle = NWELL_EDGE

        # ring segments at the cell sides
        # Two cells side by side must keep their ring implants a notch apart,
        # and a neighbour's implant must not reach the n+ ring.
        self.n_ring_x = max(EDGE_ACTIV, self.psd_space // 2 + self.psd_over_pactiv)
        self.n_ring_psd_inner = self.n_ring_x - self.psd_over_pactiv + self.psd_width
        self.n_activ_left = self.n_ring_psd_inner + self.psd_to_nactiv
        # implant tab joining the ring implant to a neighbour's PMOS band; its
        # top stays a whole pSD width above the band, and the ring implant
        # reaches up to the n+ ring, so that no notch is left
        self.n_ring_psd_top = self.p_ring_bottom - self.psd_to_nactiv_nwell
        self.tab_right = self.psd_width
        self.tab_bottom = TAB_BOTTOM
        self.tab_top = NEIGHBOUR_BAND + self.psd_width
        self.p_ring_x = max(EDGE_ACTIV, NEIGHBOUR_IMPLANT + self.psd_to_nactiv_nwell,
                            self.tab_right + self.psd_to_nactiv_nwell)
        rise = self.p_psd_bottom - self.tab_top
        reach = math.sqrt(max(self.psd_space ** 2 - rise ** 2, 0)) if rise > 0 else self.psd_space
        self.p_psd_left = max(self.p_ring_x + self.activ_min + self.psd_to_nactiv_nwell,
                              self.tab_right + self.grid_up(reach))
        self.p_activ_left = max(self.p_ring_x + self.activ_min + self.activ_space,
                                self.p_psd_left + self.psd_over_pactiv_nwell)
        self.activ_left = max(self.n_activ_left, self.p_activ_left)
        self._check()

    def grid_up(self, value):
        return int(math.ceil(value / self.grid) * self.grid)

    def _check(self):
        if self.n_ring_x - self.psd_over_pactiv < EDGE_PSD:
            raise LayoutError("ring pSD would come closer than 0.07 um to the cell side")
        if self.n_activ_top + self.psd_to_ngate > self.n_ring_bottom - self.psd_over_pactiv:
            raise LayoutError("NMOS gate too close to the ring's pSD")
        if self.p_psd_bottom - self.n_ring_psd_top < self.psd_space:
            raise LayoutError("ring implant too close to the PMOS implant")
        if self.p_psd_bottom < self.p_ring_top + self.psd_to_nactiv_nwell:
            raise LayoutError("PMOS implant too close to the n+ ring")
        if self.p_psd_bottom > self.p_activ_bottom - self.psd_over_pgate:
            raise LayoutError("PMOS gate not enclosed by its pSD")

    @property
    def finger_caps(self):
        """Widest single finger in a 3.78 um row, NMOS and PMOS, in nm."""
        return {"nmos": self.n_activ_top - self.n_activ_floor,
                "pmos": self.p_activ_ceiling - self.p_activ_bottom}

    @property
    def contacted_caps(self):
        """The same with a contacted ring segment facing the NWell edge."""
        contacted = self.contact + 2 * self.activ_over_contact
        n_top = (self.n_ring_top - contacted - self.poly_to_activ - self.poly_over_contact
                 - self.contact - self.poly_contact_to_activ)
        p_bottom = (self.p_ring_bottom + contacted + self.poly_to_activ + self.poly_over_contact
                    + self.contact + self.poly_contact_to_activ)
        return {"nmos": n_top - self.n_activ_floor, "pmos": self.p_activ_ceiling - p_bottom}


class FingerError(LayoutError):
    pass


def check_finger(geometry, kind, width, device="device"):
    cap = geometry.finger_caps[kind]
    if width > cap:
        raise FingerError(f"{device}: {kind} finger of {width / 1000:.3f} um is past the "
                          f"{cap / 1000:.3f} um that the rings leave in a 3.78 um row")
    if width < geometry.activ_min:
        raise FingerError(f"{device}: {kind} finger of {width / 1000:.3f} um is under Act.a")


class Canvas:
    """A cell being drawn, in nm, with the upper row mirrored about the middle rail."""

    def __init__(self, rules, name, width):
        if width <= 0 or width % SITE_WIDTH:
            raise LayoutError(f"{name}: width {width} nm is not a whole number of 0.48 um sites")
        self.rules = rules
        self.geometry = Geometry(rules)
        self.name = name
        self.width = width
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def index(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    @staticmethod
    def flip(y, row):
        return CELL_HEIGHT - y if row else y

    def box(self, layer, x0, y0, x1, y1, row=0):
        y0, y1 = self.flip(y0, row), self.flip(y1, row)
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise LayoutError(f"{self.name}: empty {layer} box at {x0},{y0} {x1},{y1}")
        self.cell.shapes(self.index(layer)).insert(shape)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(string, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def write(self, path):
        self.layout.write(path)


def draw_frame(canvas):
    """Outline, rails, rail ties and the NWell band."""
    g = canvas.geometry
    width = canvas.width
    half_rail = RAIL_WIDTH // 2

    # outline
    canvas.box("prBoundary.boundary", 0, 0, width, CELL_HEIGHT)

    # rails
    for y in (0, ROW_HEIGHT, CELL_HEIGHT):
        canvas.box("Metal1", 0, y - half_rail, width, y + half_rail)

    # substrate ties under both VSS rails, NWell tie under VDD
    for y in (0, CELL_HEIGHT):
        canvas.box("Activ", 0, y - g.tie_half, width, y + g.tie_half)
        canvas.box("pSD", -EDGE_PSD, y - g.tie_psd_half, width + EDGE_PSD, y + g.tie_psd_half)
    canvas.box("Activ", 0, ROW_HEIGHT - g.tie_half, width, ROW_HEIGHT + g.tie_half)

    # tie contacts on the site grid
    half = g.contact // 2
    for site in range(width // SITE_WIDTH):
        x = site * SITE_WIDTH + SITE_WIDTH // 2
        for y in (0, ROW_HEIGHT, CELL_HEIGHT):
            canvas.box("Cont", x - half, y - half, x + half, y + half)

    # NWell band
    canvas.box("NWell", -g.nwell_over_tie, NWELL_EDGE, width + g.nwell_over_tie,
               CELL_HEIGHT - NWELL_EDGE)


def draw_band(canvas, row):
    """PMOS implant across a row with no devices, as the kit's fill cells have it."""
    g = canvas.geometry
    canvas.box("pSD", -EDGE_PSD, NEIGHBOUR_BAND, canvas.width + EDGE_PSD, g.p_psd_top, row)
