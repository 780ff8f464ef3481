# ----------------------------------------------------------------------------
# pair.py    two devices in one row under one channel
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

BLOCK = Composed(
    cell="pair",
    rows=[["M1", "M2"]],
    channels=[["G1", "G2"]],
    nets={
        "OUT": Net(("M2.d",), 1.0, pin="E"),
        "G1":  Net(("M1.g",), 1.0, pin="N"),
        "G2":  Net(("M2.g",), 1.0, pin="N"),
        "GND": Net(("M1.s",), 0.3, pin="W"),
        "MID": Net(("M1.d", "M2.s"), 1.0),
    },
    plan={"MID": 3.0, "OUT": 6.0},
    substrate="GND",
)
