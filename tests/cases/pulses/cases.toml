# ----------------------------------------------------------------------------
# cases.toml : pulses at A for the pulse-width check of the views
# ----------------------------------------------------------------------------

# One high pulse a case, width in ps between A's crossings of VDD/2. A carried
# pulse must reach X of the view within 10 % of the circuit's width. The first
# five are the cases that the specify form of the views lost. Every other
# cell has a pulse of nine tenths of its delay, rounded down to 10 ps. A case
# that names a miss is printed and passes the check while it misses, and fails
# it once it agrees.

# ============================================================================
# Lost by the specify form
# ============================================================================

[[case]]
cell  = "uprise_col8_stk_2"
width = 2000

[[case]]
cell  = "uprise_col8_std_1"
width = 1000

[[case]]
cell  = "uprise_col8_lvt_1"
width = 1000

[[case]]
cell  = "uprise_dly4_stk_2"
width = 300
miss  = "the stacked stages narrow a 300 ps pulse to about 200 ps, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_dly4_std_1"
width = 120

# ============================================================================
# Nine tenths of the delay
# ============================================================================

[[case]]
cell  = "uprise_dly4_stk_1"
width = 410

[[case]]
cell  = "uprise_dly4_cap_1"
width = 220

[[case]]
cell  = "uprise_dly4_std_2"
width = 170

[[case]]
cell  = "uprise_dly4_cap_2"
width = 230

[[case]]
cell  = "uprise_dly4_hvt_1"
width = 180

[[case]]
cell  = "uprise_dly4_lvt_1"
width = 140

[[case]]
cell  = "uprise_col8_stk_1"
width = 4110

[[case]]
cell  = "uprise_col8_cap_1"
width = 2030

[[case]]
cell  = "uprise_col8_std_2"
width = 1510

[[case]]
cell  = "uprise_col8_cap_2"
width = 2050

[[case]]
cell  = "uprise_col8_hvt_1"
width = 1670

[[case]]
cell  = "uprise_clkbuf_1"
width = 80
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_stk_1"
width = 190
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_cap_1"
width = 90
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_2"
width = 80
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_stk_2"
width = 200
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_cap_2"
width = 90
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_hvt_1"
width = 90
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

[[case]]
cell  = "uprise_clkbuf_lvt_1"
width = 70
miss  = "the buffer narrows a pulse this close to its delay, which fixed edge delays cannot show"

# ============================================================================
# Second reading and a runt
# ============================================================================

# Well past its delay, a slice without stacks widens a pulse by cell_fall less
# cell_rise of its own Liberty, to within 1 ps.
[[case]]
cell   = "uprise_dly4_std_1"
width  = 400
expect = "liberty"

# The circuit loses a pulse this narrow, and the view must lose it too.
[[case]]
cell   = "uprise_dly4_std_1"
width  = 80
expect = "lost"
miss   = "the view carries a pulse however narrow, so it rejects none that the circuit loses"
