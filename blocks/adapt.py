# ----------------------------------------------------------------------------
# adapt.py    the middle-gate generator of one leg, from its devices
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# One row of devices, each in its own well, under one channel. Neighbours whose
# facing exits share a net are joined straight across the gap; the replica
# stack R1 to R4 is a chain like the stacks. MC, MD, MF and MB are flipped so
# that their drains face left.
ROW = ["MC:MY", "MD:MY", "ME", "MF:MY", "MA", "MB:MY", "R1", "R2", "R3", "R4"]

# Gate nets and taps carry the gates' charge at the drive edges and the
# replica's microamperes; their average current is far below 1 mA. GND is the
# substrate ring's tie and carries no current of its own.
SIGNAL = 1.0
TIE = 0.3

BLOCK = Composed(
    cell="adapt",
    rows=[ROW],
    channels=[["T3", "P23", "T2", "CP", "B", "CN", "R23", "T1", "GND"]],
    nets={
        "EL":  Net(("R4.d",), SIGNAL, pin="E"),
        "T1":  Net(("MD.d", "R2.g"), SIGNAL, pin="S"),
        "T2":  Net(("MA.g", "MB.g", "ME.d", "MF.d"), SIGNAL, pin="N"),
        "T3":  Net(("MC.d",), SIGNAL, pin="N"),
        "P23": Net(("MC.g",), SIGNAL, pin="N"),
        "B":   Net(("MA.d", "MB.d", "ME.g", "MF.g", "R4.g"), SIGNAL, pin="S"),
        "CN":  Net(("MB.s", "MD.s", "ME.s", "R3.g"), SIGNAL, pin="S"),
        "CP":  Net(("MA.s", "MC.s", "MF.s"), SIGNAL, pin="N"),
        "GND": Net(("R1.s", "R1.g"), TIE, pin="W"),
        "R12": Net(("R1.d", "R2.s"), SIGNAL),
        "R23": Net(("MD.g", "R2.d", "R3.s"), SIGNAL),
        "R34": Net(("R3.d", "R4.s"), SIGNAL),
    },
    # Highest voltage of each well net: the taps are 3, 6 and 9 V, B and CP
    # stay at or below T3, CN at or below T2, and the replica's nodes below the
    # gates above them. Only R4's tub, on the electrode, passes 9.9 V.
    plan={"EL": 12.0, "T3": 9.0, "B": 9.0, "CP": 9.0, "R34": 9.0, "T2": 6.0, "CN": 6.0, "R23": 6.0, "R12": 3.0},
    substrate="GND",
)
