# ----------------------------------------------------------------------------
# leg.py    one electrode's leg: source stack, sink stack and adapt
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# The sink stack at the bottom with its gates up, adapt above it, and the
# source stack on top, mirrored so that its gates face down. The channel below
# adapt holds the sink stack's gate nets, and the one above holds T2, the source
# stack's gate nets and the links P23 and P34 that adapt reads. B, which drives
# N4 and P4, runs up a spine on the left, and the electrode joins the three
# cells on a spine on the right. A p-tap ring on GND closes the leg, and the
# ring of every cell is strapped to it on the left.
ELECTRODE = 3.5    # mA, the electrode, supply and SNK nets (the specification's 3 mA at code 6 with margin)
SIGNAL = 1.0       # mA, gate nets and taps, whose average current is far below this
TIE = 0.3          # mA, substrate rings, which carry no current of their own

BLOCK = Composed(
    cell="leg",
    rows=[["N"], ["A"], ["P:MX"]],
    channels=[
        ["GN1", "T1", "CN", "B"],
        ["T2", "T3", "P34", "P23", "CP", "B", "GP1"],
    ],
    left=["B"],
    right=["EL"],
    nets={
        "VCC": Net(("P.VCC",), ELECTRODE, pin="W"),
        "SNK": Net(("N.SNK",), ELECTRODE, pin="W"),
        "EL":  Net(("N.EL", "A.EL", "P.EL"), ELECTRODE, pin="E"),
        "GP1": Net(("P.G1",), SIGNAL, pin="W"),
        "GN1": Net(("N.G1",), SIGNAL, pin="W"),
        "T1":  Net(("N.G2", "A.T1"), SIGNAL, pin="W"),
        "T2":  Net(("A.T2",), SIGNAL, pin="W"),
        "T3":  Net(("P.G2", "A.T3"), SIGNAL, pin="W"),
        "CP":  Net(("P.G3", "A.CP"), SIGNAL),
        "CN":  Net(("N.G3", "A.CN"), SIGNAL),
        "B":   Net(("P.G4", "N.G4", "A.B"), SIGNAL),
        "P23": Net(("P.p23", "A.P23"), SIGNAL),
        "P34": Net(("P.p34", "A.P34"), SIGNAL),
        "GND": Net(("N.GND", "A.GND", "P.GND"), TIE, pin="W"),
    },
    reach={"P.p23": "S", "P.p34": "S"},
    substrate="GND",
)
