# ----------------------------------------------------------------------------
# halves.py    one ladder segment in one row under one channel
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

BLOCK = Composed(
    cell="halves",
    rows=[["R2:MX", "R1:MX"]],
    channels=[["B", "A"]],
    nets={
        "A":   Net(("R1.m",), 0.3, pin="N"),
        "B":   Net(("R2.p",), 0.3, pin="N"),
        "C":   Net(("R1.p", "R2.m"), 0.3),
        "GND": Net((), 0.3, pin="W"),
    },
    plan={"A": 0.0, "C": 6.0, "B": 12.0},
    substrate="GND",
)
