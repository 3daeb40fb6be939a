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

# Diffusion rows hang from the rails and every device grows toward the midline. The N edge keeps
# a signal contact's li1 clear of the li1 rail, and the P edge keeps hvtp.2 between hvt pfets of
# rows mirrored across VPWR.
N_EDGE = 0.36                     # lower edge of every nfet
P_EDGE = 2.96                     # upper edge of every pfet
# The tallest finger: ndiff keeps diff/tap.9 (0.34) below the nwell, pdiff sits diff/tap.8 (0.18)
# inside it.
N_FINGER_MAX = 0.965
P_FINGER_MAX = 1.115
# li1 rows of the routing channel: li.1 + li.3
CHANNEL_ROW_PITCH = 0.34
# Channel rows of a flip-flop: two pad rows 0.68 apart and two li1 rows besides
FLIPFLOP_CHANNEL_ROWS = 4
# Implant strips at the rails: nsdm past VGND and psdm past VPWR, as far as the nwell goes past
# VPWR, so the implants of two rows that share a rail overlap and never meet at a corner.
IMPLANT_OVER_RAIL = NWELL_OVER_TOP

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
MAX_FINGER_W = {"nfet": N_FINGER_MAX, "pfet": P_FINGER_MAX, "pfet_hvt": P_FINGER_MAX}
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
