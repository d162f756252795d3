# ----------------------------------------------------------------------------
# frame.py : slice frame constants shared by every cell
# ----------------------------------------------------------------------------
"""Library frame of the Uprise slices, in microns.

The origin is the lower left corner and the column runs upwards. The x budget
that fixes these values is worked in the frame chapter of the datasheet.
"""

# ============================================================================
# Outline
# ============================================================================

SITE = 0.46
WIDTH = 7.82            # 17 sites: the stacked chain at P/N 3.1 needs 7.615
HEIGHT = 3.40
GRID = 0.005

# ============================================================================
# Rails, well and I/O track
# ============================================================================

RAIL = 0.48             # VGND at x = 0, VPWR at x = WIDTH - RAIL
X_NWELL = 3.13          # n-well from here to WIDTH, full height
X_IO = 0.78             # centre of the met2 track of A and X
W_IO = 0.28

# ============================================================================
# Keep-outs from y = 0 and y = HEIGHT
# ============================================================================

KEEPOUT = {
    "pdiff": 0.18,
    "nsubdiff": 0.18,
    "ndiff": 0.135,
    "psubdiff": 0.135,
    "poly": 0.12,
    "polycont": 0.12,
    "locali": 0.12,
    "metal1": 0.12,
}

# Layers that may reach the y edges, and where in x
EDGE_LAYERS = {
    "metal1": [(0.0, RAIL), (WIDTH - RAIL, WIDTH)],
    "nwell": [(X_NWELL, WIDTH)],
    "pwell": [(0.0, X_NWELL)],
    "metal2": [(X_IO - W_IO / 2, X_IO + W_IO / 2)],
}

# Device layers and the keep-out that governs them
KEEPOUT_OF = {
    "pdiff": "pdiff", "pdiffc": "pdiff", "pmos": "pdiff",
    "ndiff": "ndiff", "ndiffc": "ndiff", "nmos": "ndiff",
    "nsubdiff": "nsubdiff", "nsubdiffcont": "nsubdiff",
    "psubdiff": "psubdiff", "psubdiffcont": "psubdiff",
    "poly": "poly", "polycont": "polycont",
    "locali": "locali", "viali": "locali",
    "metal1": "metal1", "via1": "metal1",
}

# ============================================================================
# Devices
# ============================================================================

NFET_MIN_W = 0.42       # outside areaid.sc
PFET_MIN_W = 0.42
GATE_L = 0.15
