# ----------------------------------------------------------------------------
# frame.py : slice frame constants shared by every cell
# ----------------------------------------------------------------------------
"""Library frame of the Uprise slices, in microns.

The origin is the lower left corner and the column runs upwards. Gates run in
y and diffusion strips in x, nfets low and pfets in an n-well band at the top.
The budget that fixes these values is worked in the frame chapter.
"""

# ============================================================================
# Outline
# ============================================================================

SITE = 0.46
WIDTH = 7.82            # 17 sites: cap_2 needs 7.65 and stk_2 7.53
HEIGHT = 3.40
GRID = 0.005

# ============================================================================
# Rails, well band and I/O track
# ============================================================================

RAIL = 0.48             # VGND at x = 0, VPWR at x = WIDTH - RAIL
Y_NWELL = 1.29          # n-well band from here to HEIGHT, over the full width
X_IO = 0.825            # centre of the met2 track of A and X, over the first gate contact
W_IO = 0.28

# ============================================================================
# Device rows in y
# ============================================================================

Y_NDIFF = 0.34          # n strips start here
Y_PDIFF = 1.47          # p strips start here, 0.18 inside the well
Y_GATE = 1.08           # centre of the gate contact row in the n-p gap
STRAP_VGND = (0.12, 0.40)
STRAP_VPWR = (3.00, 3.28)

# ============================================================================
# X jog and trim combs
# ============================================================================

Y_X_JOG = (2.30, 2.58)          # met2 jog of X from the last drain over to the I/O track
TRIM_BAR = (1.40, 1.54)         # met1 bar of a comb, one met1 space over the A and X pads
TRIM_LOW = 1.68                 # lower end of the VPWR fingers, one met1 space over the bar
TRIM_LENGTH = (0.10, 0.62)      # node fingers above TRIM_LOW, stopping under the X jog
TRIM_PITCH = 0.28               # finger and space of met1
TRIM_WIDTH = 0.14

# ============================================================================
# Keep-outs from y = 0 and y = HEIGHT
# ============================================================================

# (from the bottom edge, from the top edge)
KEEPOUT = {
    "ndiff": (0.34, 0.34),
    "psubdiff": (0.13, 0.13),
    "pdiff": (0.18, 0.18),
    "nsubdiff": (0.18, 0.18),
    "poly": (0.12, 0.12),
    "polycont": (0.12, 0.12),
    "locali": (0.12, 0.12),
    "metal1": (0.12, 0.12),
    # Threshold implants that Magic grows around the devices of a flavour.
    # hvtp's top and lvtn's bottom keep-outs add up to lvtn.9 (0.38 um), where
    # an hvt slice sits below an lvt one, and each layer's two keep-outs add
    # up to its own spacing (lvtn.2, hvtp.2: 0.38 um) where a slice abuts one
    # of its own flavour. The lvt nfet strip starts 0.34 um up, so its implant
    # takes 0.16 um, and the hvt pfet strip gives up 0.15 um of its top.
    "lvtn": (0.16, 0.22),
    "hvtp": (0.22, 0.22),
}

# Layers that may reach a y edge, where in x, and which edges
EDGE_LAYERS = {
    "metal1": [(0.0, RAIL, "both"), (WIDTH - RAIL, WIDTH, "both")],
    "nwell": [(0.0, WIDTH, "top")],
    "pwell": [(0.0, WIDTH, "bottom")],
    "metal2": [(X_IO - W_IO / 2, X_IO + W_IO / 2, "both")],
}

# Magic type of each device flavour that is not composed from poly over
# diffusion, and the implant that Magic's GDS output grows around it (the
# kit's LVTN and HVTP layers, grown by 0.18 um; lvtn.4b, hvtp.3)
DEVICE_TYPE = {"nfet_01v8_lvt": "nfetlvt", "pfet_01v8_hvt": "pfethvt", "pfet_01v8_lvt": "pfetlvt"}
IMPLANT_OF = {"nfetlvt": "lvtn", "pfetlvt": "lvtn", "pfethvt": "hvtp"}
IMPLANT_GROW = 0.18

# Least distance of the n-well band from the bottom edge (nwell.2a)
NWELL_FROM_BOTTOM = 1.27

# Device layers and the keep-out that governs them
KEEPOUT_OF = {
    "pdiff": "pdiff", "pdiffc": "pdiff",
    "ndiff": "ndiff", "ndiffc": "ndiff",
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
