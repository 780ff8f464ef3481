# ----------------------------------------------------------------------------
# adapt.py    the middle-gate generator of one leg, from its devices
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# One row of devices, each in its own well, under one channel. Neighbours whose
# facing exits share a net are joined straight across the gap; the replica
# stack R1 to R4 is a chain like the stacks. MG2, MH1, MC, MD, MF and MB are
# flipped so that their drains face left.
ROW = ["MG1", "MG2:MY", "MH2", "MH1:MY", "MC:MY", "MD:MY", "ME", "MF:MY", "MA", "MB:MY", "R1", "R2", "R3", "R4"]

# Gate nets and taps carry the gates' charge at the drive edges and the
# replica's microamperes; their average current is far below 1 mA. GND is the
# substrate ring's tie and carries no current of its own.
SIGNAL = 1.0
TIE = 0.3

BLOCK = Composed(
    cell="adapt",
    rows=[ROW],
    channels=[["T3", "P34", "P23", "T2", "CP", "B", "CN", "R23", "T1", "R34", "GND"]],
    nets={
        "EL":  Net(("R4.d",), SIGNAL, pin="E"),
        "T1":  Net(("MD.d", "R2.g"), SIGNAL, pin="S"),
        "T2":  Net(("MA.g", "MB.g", "ME.d", "MF.d"), SIGNAL, pin="N"),
        "T3":  Net(("MC.d",), SIGNAL, pin="N"),
        "P23": Net(("MC.g",), SIGNAL, pin="N"),
        "B":   Net(("MA.d", "MB.d", "ME.g", "MF.g", "R4.g", "MG1.g", "MG2.s", "MH1.g", "MH2.s"), SIGNAL, pin="S"),
        "CN":  Net(("MB.s", "MD.s", "ME.s", "R3.g", "MH2.g"), SIGNAL, pin="S"),
        "CP":  Net(("MA.s", "MC.s", "MF.s", "MG2.g"), SIGNAL, pin="N"),
        "P34": Net(("MG1.s",), SIGNAL, pin="N"),
        "GND": Net(("R1.s", "R1.g"), TIE, pin="W"),
        "R12": Net(("R1.d", "R2.s"), SIGNAL),
        "R23": Net(("MD.g", "R2.d", "R3.s"), SIGNAL),
        "R34": Net(("R3.d", "R4.s", "MH1.s"), SIGNAL),
        "G12": Net(("MG1.d", "MG2.d"), SIGNAL),
        "H12": Net(("MH1.d", "MH2.d"), SIGNAL),
    },
    # Highest voltage of each well net: the taps are 3, 6 and 9 V, B and CP
    # stay at or below T3, CN at or below T2, and the replica's nodes below the
    # gates above them. R4's tub on the electrode, MG1's well on P34 and the
    # ring of MG2's tub on G12 follow the electrode up to 12 V.
    plan={"EL": 12.0, "P34": 12.0, "G12": 12.0, "T3": 9.0, "H12": 9.0, "B": 9.0, "CP": 9.0, "R34": 9.0, "T2": 6.0, "CN": 6.0, "R23": 6.0, "R12": 3.0},
    substrate="GND",
)
