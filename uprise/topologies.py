# ----------------------------------------------------------------------------
# topologies.py : topology table of the Uprise cells
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from uprise import frame


class TopologyError(ValueError):
    pass


KINDS = ("slice", "buffer", "endcap")


@dataclass(frozen=True)
class Stage:
    """One inverter: its devices, stack height, fingers and the cap units on its output."""
    wn: float
    wp: float
    l: float = frame.GATE_L
    stack: int = 1
    fingers: int = 1
    caps: int = 0


@dataclass(frozen=True)
class Trim:
    """met1 comb on the output of stage node against fingers hung from the VPWR strap."""
    node: int
    fingers: int
    length: float
    side: str = "left"


@dataclass(frozen=True)
class Decap:
    """Gates of an end cap: nfets tied on to VPWR in the n row, pfets tied on to VGND in the well."""
    gates: int
    l: float
    wn: float
    wp: float


@dataclass(frozen=True)
class Topology:
    name: str
    kind: str
    stages: tuple = ()
    nfet: str = "nfet_01v8"
    pfet: str = "pfet_01v8"
    cap_l: float = frame.GATE_L
    decap: Decap = None
    trims: tuple = ()
    buffer: str = None

    @property
    def cell(self):
        return f"uprise_dly4_{self.name}" if self.kind == "slice" else f"uprise_{self.name}"

    @property
    def column(self):
        return f"uprise_col8_{self.name}"

    def check(self):
        if self.kind not in KINDS:
            raise TopologyError(f"{self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        wanted = {"slice": 4, "buffer": 2, "endcap": 0}[self.kind]
        if len(self.stages) != wanted:
            raise TopologyError(f"{self.cell}: a {self.kind} has {wanted} stages, not {len(self.stages)}")
        if self.stages and self.stages[-1].caps:
            raise TopologyError(f"{self.cell}: X is loaded by the next cell, so stage {len(self.stages)} "
                                "takes no cap units")
        if (self.kind == "endcap") != (self.decap is not None):
            raise TopologyError(f"{self.cell}: an end cap, and only an end cap, has decap gates")
        if self.decap is not None:
            self.check_decap()
        for number, stage in enumerate(self.stages, 1):
            where = f"{self.cell} stage {number}"
            if stage.wn < frame.NFET_MIN_W:
                raise TopologyError(
                    f"{where}: nfet width {stage.wn} um is under {frame.NFET_MIN_W} um, "
                    "the least outside the standard-cell area")
            if stage.wp < frame.PFET_MIN_W:
                raise TopologyError(f"{where}: pfet width {stage.wp} um is under {frame.PFET_MIN_W} um")
            if stage.l < frame.GATE_L:
                raise TopologyError(f"{where}: gate length {stage.l} um is under {frame.GATE_L} um")
            if stage.stack not in (1, 2) or stage.fingers not in (1, 2, 3) or stage.caps < 0:
                raise TopologyError(f"{where}: stack {stage.stack}, fingers {stage.fingers} "
                                    f"and caps {stage.caps} are out of range")
            for value in (stage.wn, stage.wp, stage.l):
                on_grid(where, value)
        self.check_trims()
        if self.kind != "slice" and self.buffer is not None:
            raise TopologyError(f"{self.cell}: only a delay slice names the buffer of its column")
        if self.cap_l < frame.GATE_L:
            raise TopologyError(f"{self.cell}: cap unit length {self.cap_l} um is under {frame.GATE_L} um")
        on_grid(self.cell, self.cap_l)
        return self

    def check_trims(self):
        places = [(trim.node, trim.side) for trim in self.trims]
        if len(set(places)) != len(places):
            raise TopologyError(f"{self.cell}: two trims on one side of one node")
        for trim in self.trims:
            where = f"{self.cell} trim on node {trim.node}"
            if not 1 <= trim.node < len(self.stages):
                raise TopologyError(f"{where}: a trim sits on an inner node, 1 to {len(self.stages) - 1}")
            if trim.fingers < 1:
                raise TopologyError(f"{where}: {trim.fingers} VPWR fingers")
            if not frame.TRIM_LENGTH[0] <= trim.length <= frame.TRIM_LENGTH[1]:
                raise TopologyError(f"{where}: finger length {trim.length} um is outside "
                                    f"{frame.TRIM_LENGTH[0]} to {frame.TRIM_LENGTH[1]} um")
            if trim.side not in ("left", "right"):
                raise TopologyError(f"{where}: side {trim.side!r} is not left or right")
            on_grid(where, trim.length)

    def check_decap(self):
        decap = self.decap
        if decap.gates < 1:
            raise TopologyError(f"{self.cell}: {decap.gates} decap gates")
        if decap.wn < frame.NFET_MIN_W or decap.wp < frame.PFET_MIN_W:
            raise TopologyError(f"{self.cell}: decap widths {decap.wn} and {decap.wp} um are under "
                                f"{frame.NFET_MIN_W} um")
        if decap.l < frame.GATE_L:
            raise TopologyError(f"{self.cell}: decap length {decap.l} um is under {frame.GATE_L} um")
        for value in (decap.l, decap.wn, decap.wp):
            on_grid(self.cell, value)


def on_grid(where, value):
    if abs(value / frame.GRID - round(value / frame.GRID)) > 1e-6:
        raise TopologyError(f"{where}: {value} um is off the {frame.GRID} um grid")


def chain(name, wn, wp, stack=1, drive=1, caps=(0, 0, 0, 0), **more):
    """Four inverters, of one pfet width or one per stage; drive 2 doubles stage 4 as two fingers."""
    widths = wp if isinstance(wp, tuple) else (wp,) * 4
    stages = tuple(Stage(wn, widths[k], stack=stack, caps=caps[k], fingers=drive if k == 3 else 1) for k in range(4))
    return Topology(name, "slice", stages, **more)


# ============================================================================
# Table
# ============================================================================

# First-pass P/N = 2.6: VDD/Idsat at W = 1, L = 0.15, tt 25 C is 9838 ohm for
# pfet_01v8 and 3775 ohm for nfet_01v8 in ngspice, so each stage's edges match.
PN_FIRST_PASS = 2.6

# The same ratio for each device flavour, from VDD/Idsat at W = 1, L = 0.15,
# tt 25 C: pfet_01v8_hvt 13460 ohm over nfet_01v8, and pfet_01v8 over
# nfet_01v8_lvt 3305 ohm.
PN_FIRST_PASS_OF = {("nfet_01v8", "pfet_01v8"): PN_FIRST_PASS,
                    ("nfet_01v8", "pfet_01v8_hvt"): 3.57,
                    ("nfet_01v8_lvt", "pfet_01v8"): 2.98}
PN_FLAVOUR_BAND = (0.8, 1.2)    # P/N of a flavour slice over its first pass

# A stacked pfet pair loses more drive than a stacked nfet pair, so the
# stacked chains take P/N 3.1, the largest the sizing may pick.
PN_LARGEST = 3.1

# Cap units of one gate across both strips on nodes 1 to 3, 1-2-1, so that
# C1 - C2 + C3 - C4 = 0 with C4 the next slice's input.
CAPS_121 = (1, 2, 1, 0)

# Each slice's P/N and trims come from sweeps of its extracted column at both
# corners: the comb sets the alternating load sum to nothing at the slow corner,
# and P/N sets what is left at the typical one. Drive 2 doubles node 3's gate
# load, so its combs sit on node 2, and its stage 3 pfet sets tt. A column's
# buffers copy the slice's stage 1 (so the exit buffer loads slice 8 like a
# slice's A) and its stage 4 with the node-3 load; the entry edge is set by the
# buffer's stage 2 pfet.
#
# hvt_1 and lvt_1 carry std_1's comb, which holds their inner slices near
# balance over a wide range of P/N, so their P/N splits the tap-loaded
# imbalance between tt and ss instead, and lvt_1's stage 3 pfet trims tt. Each
# buffer's stage 1 pfet is the exit knob and its stage 2 pfet the entry knob.
TABLE = {
    "std_1": chain("std_1", 0.42, 1.22, trims=(Trim(3, 4, 0.57, "left"),), buffer="clkbuf_1"),
    "stk_1": chain("stk_1", 0.42, 1.26, stack=2, trims=(Trim(3, 4, 0.62, "left"),), buffer="clkbuf_stk_1"),
    "cap_1": chain("cap_1", 0.42, 1.09, caps=CAPS_121,
                   trims=(Trim(1, 4, 0.50, "right"), Trim(3, 1, 0.40, "left")), buffer="clkbuf_cap_1"),
    "std_2": chain("std_2", 0.42, (1.09, 1.09, 1.125, 1.09), drive=2,
                   trims=(Trim(2, 3, 0.62, "left"), Trim(2, 5, 0.62, "right")), buffer="clkbuf_2"),
    "stk_2": chain("stk_2", 0.42, (1.30, 1.30, 1.33, 1.30), stack=2, drive=2,
                   trims=(Trim(2, 4, 0.62, "left"), Trim(2, 6, 0.62, "right")), buffer="clkbuf_stk_2"),
    "cap_2": chain("cap_2", 0.42, (1.09, 1.09, 1.11, 1.09), drive=2, caps=CAPS_121,
                   trims=(Trim(2, 3, 0.62, "left"), Trim(2, 5, 0.62, "right")), buffer="clkbuf_cap_2"),
    "hvt_1": chain("hvt_1", 0.42, 1.30, pfet="pfet_01v8_hvt", trims=(Trim(3, 4, 0.57, "left"),),
                   buffer="clkbuf_hvt_1"),
    "lvt_1": chain("lvt_1", 0.42, (1.20, 1.20, 1.205, 1.20), nfet="nfet_01v8_lvt",
                   trims=(Trim(3, 4, 0.57, "left"),), buffer="clkbuf_lvt_1"),
    "clkbuf_1": Topology("clkbuf_1", "buffer", (Stage(0.42, 1.22), Stage(0.42, 1.235)),
                         trims=(Trim(1, 4, 0.45, "right"),)),
    "clkbuf_stk_1": Topology("clkbuf_stk_1", "buffer", (Stage(0.42, 1.26, stack=2), Stage(0.42, 1.27, stack=2)),
                             trims=(Trim(1, 4, 0.62, "right"),)),
    "clkbuf_cap_1": Topology("clkbuf_cap_1", "buffer", (Stage(0.42, 1.09, caps=1), Stage(0.42, 1.085)),
                             trims=(Trim(1, 1, 0.40, "right"),)),
    "clkbuf_2": Topology("clkbuf_2", "buffer", (Stage(0.42, 1.04), Stage(0.42, 1.10, fingers=2))),
    "clkbuf_stk_2": Topology("clkbuf_stk_2", "buffer",
                             (Stage(0.42, 1.30, stack=2), Stage(0.42, 1.30, stack=2, fingers=2))),
    "clkbuf_cap_2": Topology("clkbuf_cap_2", "buffer", (Stage(0.42, 1.09, caps=1), Stage(0.42, 1.09, fingers=2))),
    "clkbuf_hvt_1": Topology("clkbuf_hvt_1", "buffer", (Stage(0.42, 1.38), Stage(0.42, 1.31)),
                             pfet="pfet_01v8_hvt", trims=(Trim(1, 4, 0.45, "right"),)),
    "clkbuf_lvt_1": Topology("clkbuf_lvt_1", "buffer", (Stage(0.42, 1.22), Stage(0.42, 1.22)),
                             nfet="nfet_01v8_lvt", trims=(Trim(1, 4, 0.45, "right"),)),
    # Four long gates per row fill the end cap from the p tap to the n tap.
    "endcap_1": Topology("endcap_1", "endcap", decap=Decap(gates=4, l=1.2, wn=0.42, wp=1.255)),
}
ENDCAP_1 = TABLE["endcap_1"]

# ============================================================================
# Sizing sweep
# ============================================================================

# std_1's chain with the nfet's fingers, the gate length and the nfet flavour
# changed, without a comb: a trial set for the mismatch study, drawn and
# extracted but not part of the library. Every stage has the same devices, so
# the chain's first-order skew C1 - C2 + C3 - C4 vanishes at any P/N, and each
# point keeps the pfet of its flavour's library slice per finger, and three
# points take the widest pfet that the strip holds instead. Two fingers
# fit the frame at 0.15 um only, and three fingers nowhere. The longest gate
# is 0.40 um: at 0.50 um the ss column takes 10.0 ns from t0 to t8, and the
# study bench reads only a column that settles within its first 10 ns period.
SIZING_NFET = {"std": "nfet_01v8", "lvt": "nfet_01v8_lvt"}
SIZING_WP = {"std": 1.22, "lvt": 1.20}
SIZING_POINTS = (("std", 1, 0.15, 1.22), ("std", 1, 0.25, 1.22), ("std", 1, 0.35, 1.22), ("std", 1, 0.40, 1.22),
                 ("std", 2, 0.15, 1.22),
                 ("lvt", 1, 0.15, 1.20), ("lvt", 1, 0.25, 1.20), ("lvt", 1, 0.35, 1.20), ("lvt", 1, 0.40, 1.20),
                 ("lvt", 2, 0.15, 1.20),
                 # the widest pfet that the strip takes, beside the base and the two quietest points
                 ("std", 1, 0.15, 1.68), ("lvt", 1, 0.40, 1.68), ("lvt", 2, 0.15, 1.68))


def sizing_name(flavour, fingers, length, wp):
    pfet = "" if wp == SIZING_WP[flavour] else f"_p{round(wp * 100)}"
    return f"sz_{flavour}_f{fingers}_l{round(length * 100)}{pfet}"


def sizing_point(flavour, fingers, length, wp):
    stages = tuple(Stage(0.42, wp, l=length, fingers=fingers) for _ in range(4))
    return Topology(sizing_name(flavour, fingers, length, wp), "slice", stages, nfet=SIZING_NFET[flavour])


TABLE.update({sizing_name(*key): sizing_point(*key) for key in SIZING_POINTS})

# Cells of the library, and cells drawn only as trials of the frame
LIBRARY = ("endcap_1", "clkbuf_1", "clkbuf_stk_1", "clkbuf_cap_1", "clkbuf_2", "clkbuf_stk_2", "clkbuf_cap_2",
           "clkbuf_hvt_1", "clkbuf_lvt_1", "std_1", "stk_1", "cap_1", "std_2", "stk_2", "cap_2", "hvt_1", "lvt_1")
TRIAL = ()
SIZING = tuple(sizing_name(*key) for key in SIZING_POINTS)

# Each column stands between an entry and an exit buffer, closed by an end cap at both ends.
# A slice that names no buffer of its own, and the kit's reference chains, take clkbuf_1.
COLUMN_BUFFER = "clkbuf_1"
COLUMN_END = "endcap_1"


def column_buffer(topology):
    return get(topology.buffer or COLUMN_BUFFER)


def slices(selection):
    return [topology for topology in selection if topology.kind == "slice"]


def following(topology, k):
    """The stage that stage k drives; stage 4 drives the next slice's stage 1.

    Cap units on stage k's output are drawn in this stage's island, so they take its strip widths.
    """
    return topology.stages[(k + 1) % len(topology.stages)]


def gate_area(stage, length=None):
    return (stage.wn + stage.wp) * (length or stage.l) * stage.stack * stage.fingers


def skew_load(topology):
    """First-order rise/fall skew of a slice, as gate areas of its own input.

    Stage k pulls node k with a strength that its fingers multiply, and the
    edge of A alternates at every stage, so the skew goes as
    C1/f1 - C2/f2 + C3/f3 - C4/f4, with C4 the next slice's input.
    """
    stages = topology.stages
    loads = []
    for k, stage in enumerate(stages):
        driven = following(topology, k)
        loads.append(gate_area(driven) + stage.caps * (driven.wn + driven.wp) * topology.cap_l)
    total = sum((-1) ** k * load / stage.fingers for k, (load, stage) in enumerate(zip(loads, stages)))
    return round(total / gate_area(stages[0]), 6)


def get(name):
    try:
        return TABLE[name].check()
    except KeyError:
        raise TopologyError(f"no topology {name!r}; the table holds {', '.join(TABLE)}") from None


def built():
    return [get(name) for name in LIBRARY]


def trials():
    return [get(name) for name in TRIAL]


def sizing():
    return [get(name) for name in SIZING]


def with_column_cells(selection):
    """The selection, led by the end cap and buffers that its columns place where it lacks them."""
    selection = list(selection)
    if not slices(selection):
        return selection
    names = {topology.name for topology in selection}
    needed = [COLUMN_END] + [column_buffer(topology).name for topology in slices(selection)]
    lead = [name for index, name in enumerate(needed) if name not in names and name not in needed[:index]]
    return [get(name) for name in lead] + selection

