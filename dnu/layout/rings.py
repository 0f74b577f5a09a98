"""Guard rings"""

from .frame import ROW_HEIGHT, LayoutError


def draw_rings(canvas, row=0):
    """A p+ ring round the NMOS strip and an n+ ring round the PMOS strip.

    The rail ties close each ring on its rail side.  The segments facing the
    NWell edge carry no contacts, so that signals cross them on Metal1.
    """
    g = canvas.geometry
    width = canvas.width
    if width - 2 * g.p_ring_x < 4 * g.activ_min:
        raise LayoutError(f"{canvas.name}: no room for rings in {width} nm")
    bar = g.activ_min
    psd = g.psd_over_pactiv

    # p+ ring tied to VSS
    x0, x1 = g.n_ring_x, width - g.n_ring_x
    for x in (x0, x1 - bar):
        canvas.box("Activ", x, 0, x + bar, g.n_ring_top, row)
    canvas.box("Activ", x0, g.n_ring_bottom, x1, g.n_ring_top, row)
    top = g.n_ring_psd_top
    canvas.box("pSD", x0 - psd, 0, x0 - psd + g.psd_width, top, row)
    canvas.box("pSD", x1 + psd - g.psd_width, 0, x1 + psd, top, row)
    canvas.box("pSD", x0 - psd, g.n_ring_bottom - psd, x1 + psd, top, row)

    # implant tabs that merge with a neighbour's PMOS implant band
    canvas.box("pSD", 0, g.tab_bottom, g.tab_right, g.tab_top, row)
    canvas.box("pSD", width - g.tab_right, g.tab_bottom, width, g.tab_top, row)

    # n+ ring tied to VDD
    x0, x1 = g.p_ring_x, width - g.p_ring_x
    for x in (x0, x1 - bar):
        canvas.box("Activ", x, g.p_ring_bottom, x + bar, ROW_HEIGHT, row)
    canvas.box("Activ", x0, g.p_ring_bottom, x1, g.p_ring_top, row)


def draw_bars(canvas, bars, margin, row=0):
    """Inner ring segments at the given left edges, each a p+ bar and an n+ bar.

    The p+ bar runs from the VSS tie into the p+ ring segment and the n+ bar
    from the n+ ring segment into the VDD tie, so that the regions either side
    share them.  margin is the bar's implant past its Activ on each side.
    """
    g = canvas.geometry
    bar = g.activ_min
    for x in bars:
        if x - margin < g.n_ring_x or x + bar + margin > canvas.width - g.n_ring_x:
            raise LayoutError(f"{canvas.name}: inner bar at {x} nm runs into the side rings")

        # p+ bar tied to VSS
        canvas.box("Activ", x, 0, x + bar, g.n_ring_top, row)
        canvas.box("pSD", x - margin, 0, x + bar + margin, g.n_ring_psd_top, row)

        # n+ bar tied to VDD
        canvas.box("Activ", x, g.p_ring_bottom, x + bar, ROW_HEIGHT, row)
