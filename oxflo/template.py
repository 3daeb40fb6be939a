"""Cell template."""

# Lengths in um
GRID = 0.005                      # um, the kit's manufacturing grid
DBU_PER_UM = 200                  # Magic's internal unit at 'magscale 1 2' is 0.005 um

# Site and cell frame
SITE_NAME = "oxf_site"
SITE_CLASS = "CORE"
SITE_SYMMETRY = "X Y"
SITE_WIDTH = 0.48
CELL_HEIGHT = 3.33                # 9 met1 tracks
MIDLINE = 1.665                   # nwell edge and nsdm/psdm edge

# Tracks
M1_PITCH = 0.37                   # horizontal met1 tracks
M1_OFFSET = 0.185                 # first track at y = 0.185
M1_TRACKS = 9
LI_X_PITCH = 0.48                 # li1 x tracks (pins sit on them)
LI_X_OFFSET = 0.24
LI_Y_PITCH = 0.37
LI_Y_OFFSET = 0.185

# Rails: met1 0.48 wide centred on the cell edge, li1 beneath with the same outline
RAIL_WIDTH = 0.48
RAIL_HALF = RAIL_WIDTH / 2        # 0.24 inside the cell
GROUND_RAIL = "VGND"              # at y = 0
POWER_RAIL = "VPWR"               # at y = CELL_HEIGHT

# Wells: nwell over the upper half, past the top edge and past both sides
NWELL_BOTTOM = MIDLINE
NWELL_OVER_TOP = 0.19             # nwell reaches CELL_HEIGHT + this
NWELL_OVER_SIDE = 0.19            # nwell reaches this far past each side

# Routing rows: the met1 tracks strictly between the rails (track index 1..7).
ROUTE_ROWS = tuple(range(1, M1_TRACKS - 1))
# Poly contacts sit in the middle band, on these track rows only.
POLY_CONTACT_ROWS = (3, 4, 5)

# Diffusion bands (um). Devices hang from the rail side of their band. The bands end 0.19 um
# (licon.14) short of a poly contact on track 3 (N), 0.235 um (licon.9 + psdm.5a) short of one
# on track 5 (P), keep 0.105 um of cell edge
# for the poly end cap (half of poly.2 after poly.8), and keep 0.34 um to nwell (diff/tap.9).
N_BAND = (0.235, 1.02)
P_BAND = (2.355, 3.095)
# The npc band (nitride poly cut) over the poly-contact rows, drawn across every logic cell so
# that abutted cells' npc merge (npc.2): 0.1 um around a poly contact on track 3 or 5, as Magic
# grows it, and 0.09 um (licon.4) clear of the diffusion contacts.
NPC_BAND = (1.11, 2.22)
# Implant strips at the rails: nsdm past VGND and psdm past VPWR, as far as the nwell goes past
# VPWR, so the implants of two rows that share a rail overlap and never meet at a corner.
IMPLANT_OVER_RAIL = NWELL_OVER_TOP
# Diffusion contact strips stay clear of the middle routing rows 3..5.
N_STRIP_TOP_MAX = 1.04
P_STRIP_BOTTOM_MIN = 2.29

# Routing lanes whose x lie this close are one lane (a contact column beside an li1 track).
LANE_MERGE = 0.06

# Pins and ports
POWER_PORTS = ("VPWR", "VGND", "VPB", "VNB")
INPUT_PINS = ("CLK", "D", "RESET_B", "SET_B", "A")
OUTPUT_PINS = ("Q", "Y", "X", "HI", "LO")

# Devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"        # feedback inverters only
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"  # nfets narrower than NFET_MODEL_MIN_W (DR1)
L_MIN = 0.15
W_MIN = {"nfet": 0.36, "pfet": 0.42, "pfet_hvt": 0.42}   # nfet 0.36 under areaid.standardc (81/4)
W_GRID = 0.01
NFET_MODEL_MIN_W = 0.42           # below this the kit's combined models have no nfet_01v8 bin
MAX_FINGER_W = {"nfet": round(N_BAND[1] - N_BAND[0], 3), "pfet": round(P_BAND[1] - P_BAND[0], 3),
                "pfet_hvt": round(P_BAND[1] - P_BAND[0], 3)}
# Magic layer names (the kit's tech file) for each device kind
MAGIC_FET = {"nfet": "scnfet", "pfet": "scpfet", "pfet_hvt": "scpfethvt"}
ROW_OF = {"nfet": "N", "pfet": "P", "pfet_hvt": "P"}

# Solver: one worker, a fixed seed, limits by count
SOLVER_WORKERS = 1
SOLVER_SEED = 20261219


def track_y(index: int) -> float:
    """y of met1 (and li1) track `index`, 0 at the ground rail."""
    return round(M1_OFFSET + index * M1_PITCH, 3)


def li_x_tracks(width: float) -> list[float]:
    """x of the li1 tracks inside a cell of `width` um."""
    xs, x = [], LI_X_OFFSET
    while x < width:
        xs.append(round(x, 3))
        x += LI_X_PITCH
    return xs


def to_dbu(um: float) -> int:
    """um to Magic units (0.005 um); fails off the grid."""
    v = um * DBU_PER_UM
    r = round(v)
    if abs(v - r) > 1e-6:
        raise ValueError(f"{um} um is off the {GRID} um grid")
    return int(r)
