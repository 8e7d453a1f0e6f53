from .kit import RULES


def um(value):
    """Round to the 5 nm grid of the kit."""
    return round(round(value / 0.005) * 0.005, 3)


# SITE AND TRACKS
SITE = "itSite"
SITE_WIDTH = 0.48
HEIGHT = 4.62
M1_PITCH = 0.42
M1_OFFSET = 0.21
M1_TRACKS = 11
M2_PITCH = 0.48
M2_OFFSET = 0.24

# RAILS AND TAP STRIPES
RAIL_WIDTH = 0.48                     # covers track 0 and track 10
STRIPE_WIDTH = 0.30                   # Activ of the ptap and ntap stripes
STRIPE_CONT_PITCH = 0.48              # one Cont a site, so any width tiles
STRIPE_CONT_OFFSET = 0.24
PSD_STRIPE_HALF = um(STRIPE_WIDTH / 2 + RULES["pSD.c1"])
PSD_OVERHANG = 0.07                   # past the side, so a lone cell keeps pSD.c1 at its stripe ends
NWELL_OVERHANG = RULES["NW.e"]        # past the side and past the ntap stripe

# WELLS AND IMPLANT
NWELL_BOTTOM = 2.31
NWELL_TOP = um(HEIGHT + STRIPE_WIDTH / 2 + RULES["NW.e"])
PSD_BAND_BOTTOM = NWELL_BOTTOM
PSD_BAND_TOP = um(HEIGHT - STRIPE_WIDTH / 2 - RULES["pSD.d1"])

# DEVICE BANDS (Activ extent)
NMOS_BOTTOM = um(PSD_STRIPE_HALF + RULES["pSD.j"])
NMOS_TOP = um(NWELL_BOTTOM - RULES["NW.d"])
PMOS_BOTTOM = um(NWELL_BOTTOM + RULES["NW.c"])
PMOS_TOP = um(min(HEIGHT - STRIPE_WIDTH / 2 - RULES["Act.b"], PSD_BAND_TOP - RULES["pSD.i"]))
SIDE_MARGIN = RULES["pSD.c"]          # device Activ from a cell side, for a neighbour with no pSD band

# PINS
PIN_WIDTH = 0.22                      # takes a Via1 landing (0.21 um) on a vertical strip
MIN_ACCESS_POINTS = 2
VIA1_LANDINGS = ((0.29, 0.21), (0.21, 0.29))   # Metal1 of Via1_XX and Via1_YX in the kit's technology LEF
VIA1_METAL2 = (0.20, 0.29)                     # Metal2 of Via1_XY, the landing of a vertical Metal2 wire


def m1_track(k):
    return um(M1_OFFSET + M1_PITCH * k)


def m2_track(k):
    return um(M2_OFFSET + M2_PITCH * k)


def width(sites):
    return um(SITE_WIDTH * sites)
