# ----------------------------------------------------------------------------
# topologies.py : topology table of the delay slices
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from uprise import frame


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Topology:
    name: str
    stages: int
    wn: float
    wp: float
    l: float = frame.GATE_L
    stack: int = 1
    nfet: str = "nfet_01v8"
    pfet: str = "pfet_01v8"

    @property
    def cell(self):
        return f"uprise_dly4_{self.name}"

    @property
    def column(self):
        return f"uprise_col8_{self.name}"

    def check(self):
        if self.wn < frame.NFET_MIN_W:
            raise TopologyError(
                f"{self.cell}: nfet width {self.wn} um is under {frame.NFET_MIN_W} um, "
                "the least outside the standard-cell area")
        if self.wp < frame.PFET_MIN_W:
            raise TopologyError(f"{self.cell}: pfet width {self.wp} um is under {frame.PFET_MIN_W} um")
        if self.l < frame.GATE_L:
            raise TopologyError(f"{self.cell}: gate length {self.l} um is under {frame.GATE_L} um")
        if self.stages != 4:
            raise TopologyError(f"{self.cell}: a slice has four stages, not {self.stages}")
        for value in (self.wn, self.wp, self.l):
            if abs(value / frame.GRID - round(value / frame.GRID)) > 1e-6:
                raise TopologyError(f"{self.cell}: {value} um is off the {frame.GRID} um grid")
        return self


# ============================================================================
# Table
# ============================================================================

# First-pass P/N = 2.6: VDD/Idsat at W = 1, L = 0.15, tt 25 C is 9838 ohm for
# pfet_01v8 and 3775 ohm for nfet_01v8 in ngspice, so each stage's edges match.
PN_FIRST_PASS = 2.6

# A stacked pfet pair loses more drive than a stacked nfet pair, so stk_1
# takes P/N 3.1, the largest the sizing may pick. Its layout sets the frame.
TABLE = {
    "std_1": Topology("std_1", stages=4, wn=0.42, wp=1.09),
    "stk_1": Topology("stk_1", stages=4, wn=0.42, wp=1.30, stack=2),
}


def get(name):
    try:
        return TABLE[name].check()
    except KeyError:
        raise TopologyError(f"no topology {name!r}; the table holds {', '.join(TABLE)}") from None


def built():
    return [get(name) for name in TABLE]
