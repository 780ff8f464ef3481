# ----------------------------------------------------------------------------
# twin.py    two library cells in one row under one channel
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# U1 stands in the way of U2's ring tie, which rises to a GND track instead.
BLOCK = Composed(
    cell="twin",
    rows=[["U1", "U2"]],
    channels=[["G1", "G2", "GND"]],
    nets={
        "A":   Net(("U1.S",), 1.0, pin="W"),
        "B":   Net(("U2.D",), 1.0, pin="E"),
        "G1":  Net(("U1.G",), 1.0, pin="N"),
        "G2":  Net(("U2.G",), 1.0, pin="N"),
        "MID": Net(("U1.D", "U2.S"), 1.0),
        "GND": Net(("U1.GND", "U2.GND"), 0.3, pin="W"),
    },
    substrate="GND",
)
