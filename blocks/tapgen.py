# ----------------------------------------------------------------------------
# tapgen.py    tap generator: ladder, followers, VL regulator, decoupling
# ----------------------------------------------------------------------------

from genstack.block import Composed, Net

# The ladder at the bottom with its nodes in the channel above. The diodes,
# followers and the VL regulator sit in one row turned upside down, so their
# gates face the ladder's nodes, and neighbours whose facing exits share a net
# are joined across the gap. The decoupling devices stand one to a row above,
# turned so that their gates face down, and the taps run between the channels
# on spines at the right. GND is the top track of its channels, so the gate
# straps that come down to it never cross a track that a strap rises to.
DEVICES = ["D0:MX@8", "P1:R180", "N1:MX", "P2:R180", "N2:MX", "P3:R180", "N3:MX",
           "F1N:MX", "F2N:MX",
           "F1P:R180", "F2P:R180", "F3P:R180", "F3N:MX", "P4:MX",
           "MD:R180", "MP:MX", "M1:MX", "MB:R180", "VP:R180"]

# The taps, VL, VCC and VDDH carry the leg's gate charge at its edges, up to
# 17 mA for 1 ns, but their average is microamperes, so 1 mA covers them. The
# ladder nodes, X and the substrate ties carry far less.
SUPPLY = 1.0     # mA
NODE = 0.3       # mA

BLOCK = Composed(
    cell="tapgen",
    rows=[["L"], DEVICES, ["C0:MX"], ["C1:MX"], ["C2:MX"], ["C3:MX"], ["CV:MX"]],
    channels=[
        ["Q0", "P1", "Q1", "P2", "Q2", "P3", "Q3", "P4", "X"],
        ["T1", "T2", "T3", "VCC", "VDDH", "VL", "GND"],
        ["T1"],
        ["T2"],
        ["T3"],
        ["VCC", "GND"],
        ["VL"],
    ],
    right=["T1", "T2", "T3", "VCC", "VL"],
    nets={
        "VCC":  Net(("F3N.d", "P4.s", "C3.s", "C3.d"), SUPPLY, pin="E"),
        "VDDH": Net(("MD.s", "MP.s"), SUPPLY, pin="E"),
        "T1":   Net(("F1N.s", "F1P.s", "F2P.d", "C0.s", "C0.d", "C1.g"), SUPPLY, pin="E"),
        "T2":   Net(("F1N.d", "F2N.s", "F2P.s", "F3P.d", "C1.s", "C1.d", "C2.g"), SUPPLY, pin="E"),
        "T3":   Net(("F2N.d", "F3N.s", "F3P.s", "C2.s", "C2.d", "C3.g"), SUPPLY, pin="E"),
        "VL":   Net(("MP.d", "M1.s", "VP.s", "CV.s", "CV.d"), SUPPLY, pin="E"),
        "GND":  Net(("L.GND", "D0.s", "F1P.d", "MB.s", "VP.d", "C0.g", "CV.g"), NODE, pin="W"),
        "Q0":   Net(("L.A1", "D0.d", "D0.g", "MB.g"), NODE),
        "P1":   Net(("L.B1", "P1.d", "P1.g", "F1P.g", "M1.g", "VP.g"), NODE),
        "Q1":   Net(("L.A2", "N1.d", "N1.g", "F1N.g"), NODE),
        "P2":   Net(("L.B2", "P2.d", "P2.g", "F2P.g"), NODE),
        "Q2":   Net(("L.A3", "N2.d", "N2.g", "F2N.g"), NODE),
        "P3":   Net(("L.B3", "P3.d", "P3.g", "F3P.g"), NODE),
        "Q3":   Net(("L.A4", "N3.d", "N3.g", "F3N.g"), NODE),
        "P4":   Net(("L.B4", "P4.d", "P4.g"), NODE),
        "N1":   Net(("P1.s", "N1.s"), NODE),
        "N2":   Net(("P2.s", "N2.s"), NODE),
        "N3":   Net(("P3.s", "N3.s"), NODE),
        "X":    Net(("MD.d", "MD.g", "MP.g", "M1.d", "MB.d"), NODE),
    },
    # Highest voltage of every net at VCC = 12 V. The wells of P4 and C3 and
    # F3N's tub ring sit on VCC and are the only ones past 9.9 V.
    plan={"GND": 0.0, "Q0": 0.7, "P1": 2.3, "N1": 3.0, "Q1": 3.7, "P2": 5.3, "N2": 6.0, "Q2": 6.7,
          "P3": 8.3, "N3": 9.0, "Q3": 9.7, "P4": 11.3, "VCC": 12.0, "T1": 3.0, "T2": 6.0, "T3": 9.0,
          "VDDH": 3.3, "X": 3.3, "VL": 3.1},
    substrate="GND",
)
