# ----------------------------------------------------------------------------
# rules.py : sky130 layout figures used by the generators
# ----------------------------------------------------------------------------
from uprise import frame

# ============================================================================
# Contacts and gates
# ============================================================================

LICON = 0.17            # licon.1
GATE_SPACE = 0.08       # licon to gate, above licon.11's 0.055
DIFF_END = 0.06         # licon.5c
DIFF_SIDE = 0.04        # licon.5a
LICON_PITCH = 0.34      # licon.2
PC_TO_DIFF = 0.19       # licon.14
PC_TO_PDIFF = 0.235     # licon.9 with psdm.5a
PC_POLY = 0.05          # licon.8
PC_POLY_END = 0.08      # licon.8a
POLY_END = 0.13         # poly.8
LI_END = 0.08           # li.5
TAP_END = 0.12          # licon.7
DIFF_SPACE = 0.27       # diff/tap.3
DIFF_TO_WELL = 0.34     # diff/tap.9
POLY_SPACE = 0.21       # poly.2
LI_SPACE = 0.17         # li.3

# ============================================================================
# Metal
# ============================================================================

MCON = 0.17             # ct.1
MCON_PITCH = 0.36       # ct.2, 0.19 apart
M1_MCON = 0.03          # ct.4
M1_MCON_END = 0.06      # m1.5
VIA = 0.15              # via.1a
VIA_DRAWN = 0.26        # Magic draws via1 as the cut and its least enclosure
M1_VIA = 0.055          # via.4a
M1_VIA_END = 0.085      # via.5a
M2_VIA = 0.055          # m2.4
M2_VIA_END = 0.085      # m2.5
M1_SPACE = 0.14         # m1.2

def snap(value):
    return round(round(value / frame.GRID) * frame.GRID, 4)


def contacts_across(x0, x1, size=LICON, pitch=LICON_PITCH, margin=DIFF_SIDE):
    """Left edges of the contacts that fit across x0..x1, centred."""
    span = x1 - x0 - 2 * margin
    count = max(1, int((span - size) / pitch + 1e-9) + 1)
    used = size + (count - 1) * pitch
    start = snap(x0 + (x1 - x0 - used) / 2)
    return [snap(start + k * pitch) for k in range(count)]
