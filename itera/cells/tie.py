from .. import template as t
from ..kit import RULES
from . import Cell, Port

SUPPLIES = (Port("VDD", "power"), Port("VSS", "ground"))


def draw_fill(canvas, placed):
    canvas.template()


def draw_tap(canvas, placed):
    # The tap leaves out the pSD band, so the ntap column stays N+.
    canvas.template(psd_band=False)
    x = canvas.width / 2
    half = t.STRIPE_WIDTH / 2
    metal = 0.13

    # PTAP COLUMN
    top = t.um(t.NWELL_BOTTOM - RULES["NW.f"])
    canvas.box("Activ", x - half, 0, x + half, top)
    canvas.box("pSD", x - half - RULES["pSD.c1"], 0, x + half + RULES["pSD.c1"], top + RULES["pSD.c1"])
    rows = [t.m1_track(k) for k in range(1, 5)]
    for y in rows:
        canvas.contact(x, y)
    canvas.metal("VSS", x - metal, 0, x + metal, rows[-1] + RULES["Cnt.a"] / 2 + RULES["M1.c1"])

    # NTAP COLUMN
    bottom = t.um(t.NWELL_BOTTOM + RULES["NW.e"])
    canvas.box("Activ", x - half, bottom, x + half, t.HEIGHT)
    rows = [t.m1_track(k) for k in range(6, 10)]
    for y in rows:
        canvas.contact(x, y)
    canvas.metal("VDD", x - metal, rows[0] - RULES["Cnt.a"] / 2 - RULES["M1.c1"], x + metal, t.HEIGHT)


CELLS = {
    "it_fill": Cell(name="it_fill", sites=1, ports=SUPPLIES, devices=(), draw=draw_fill, role="spacer"),
    "it_tap": Cell(name="it_tap", sites=2, ports=SUPPLIES, devices=(), draw=draw_tap, role="welltap"),
}
