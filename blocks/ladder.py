# ----------------------------------------------------------------------------
# ladder.py    the tap ladder, eight rppd in their own wells
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# One row, mirrored so that the heads and their exits face the channel above.
# Each segment's upper half (plus on the west) sits left of its lower half,
# so the two share the centre tap C1 to C4 across the gap. Every resistor is
# over its own NWell, tied to its upper end (plus).
ROW = ["R2:MX", "R1:MX", "R4:MX", "R3:MX", "R6:MX", "R5:MX", "R8:MX", "R7:MX"]

# The ladder carries about 3 uA, so every strap comes out at the least width.
LADDER = 0.3     # mA

BLOCK = Composed(
    cell="ladder",
    rows=[ROW],
    channels=[["B1", "A1", "B2", "A2", "B3", "A3", "B4", "A4"]],
    nets={
        "A1":  Net(("R1.m",), LADDER, pin="N"),
        "B1":  Net(("R2.p",), LADDER, pin="N"),
        "A2":  Net(("R3.m",), LADDER, pin="N"),
        "B2":  Net(("R4.p",), LADDER, pin="N"),
        "A3":  Net(("R5.m",), LADDER, pin="N"),
        "B3":  Net(("R6.p",), LADDER, pin="N"),
        "A4":  Net(("R7.m",), LADDER, pin="N"),
        "B4":  Net(("R8.p",), LADDER, pin="N"),
        "C1":  Net(("R1.p", "R2.m"), LADDER),
        "C2":  Net(("R3.p", "R4.m"), LADDER),
        "C3":  Net(("R5.p", "R6.m"), LADDER),
        "C4":  Net(("R7.p", "R8.m"), LADDER),
        "GND": Net((), LADDER, pin="W"),
    },
    # Highest voltage of every net at VCC = 12 V, the segments a quarter of it
    # each. Segment 4's wells pass 9.9 V and get PWell:block rings.
    plan={"A1": 0.0, "C1": 1.5, "B1": 3.0, "A2": 3.0, "C2": 4.5, "B2": 6.0, "A3": 6.0, "C3": 7.5,
          "B3": 9.0, "A4": 9.0, "C4": 10.5, "B4": 12.0},
    substrate="GND",
)
