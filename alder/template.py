from alder.tech import RULES

# SITE
SITE = "AlderSite"
SITE_WIDTH = 0.48
HEIGHT = 6.72
TRACK = 0.42            # Metal1 and Metal3 pitch of the technology LEF
FLOW_TRACK = 0.48       # Metal3 pitch of the flow's make_tracks, and our Metal2 pitch
M2_PITCH = SITE_WIDTH

# RAILS
RAIL_WIDTH = 0.44       # Metal1, centred on y = 0 (VSS) and y = HEIGHT (VDD)

# BIAS STRIPS (Metal3, horizontal)
STRIP_WIDTH = 0.20
VPW_STRIP_Y = 4 * TRACK     # over the NMOS half
VNW_STRIP_Y = 12 * TRACK    # over the PMOS half

# WELLS AND IMPLANTS
RING_HEIGHT = RULES["nmosi.d"]      # NWell strip on the bottom edge
NWELL_Y = HEIGHT / 2                # lower edge of the PMOS NWell
PSD_Y = NWELL_Y                     # lower edge of pSD over the PMOS half
WELL_OVERHANG = 0.43                # PMOS NWell and nBuLay past both sides of a cell with devices

# DEVICE ROWS
NMOS_BOTTOM = RULES["nmosi.b"]                  # lowest Iso-PWell Activ
NMOS_TOP = round(NWELL_Y - RULES["nmosi.c"], 3)
PMOS_BOTTOM = round(NWELL_Y + RULES["NW.c"], 3)
PMOS_TOP = round(HEIGHT - RULES["NW.c"], 3)
GATE_CONTACT_Y = 8 * TRACK                      # gate contacts between the rows
ACTIV_EDGE = 0.12                               # least space from Activ to a cell side
DEVICE_EDGE = RULES["pSD.c"]                    # the same for transistors, since a tap beside them has no pSD

# ROWS OF CELLS
TAP_PITCH_MAX = 28.0        # distance between taps in a row
WELL_TIE_MAX = 20.0         # LU.b, from N+ Activ in an isolated p-well to its VPW tie


def tracks(height=HEIGHT, pitch=TRACK):
    """Number of routing tracks of a pitch in a height."""
    return round(height / pitch, 6)
