# ----------------------------------------------------------------------------
# tech.py    SG13G2 layers, grid and layout rule values
# ----------------------------------------------------------------------------

"""Layers and rule values of IHP SG13G2, in nanometres on the 5 nm grid.

Each rule constant carries the rule's name from the SG13G2 Layout Rules with
the dot replaced by an underscore (Act.b becomes ACT_B).
"""

KIT = "ihp-sg13g2"
DBU = 0.001          # um per database unit
GRID = 5             # nm

# ============================================================================
# Layers (GDS number, datatype)
# ============================================================================

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD         = (7, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
SALBLOCK    = (28, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
TEXT        = (63, 0)
EXTBLOCK    = (111, 0)
POLYRES     = (128, 0)
BOUNDARY    = (189, 0)

LAYER_NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", NSD: "nSD",
    METAL1: "Metal1", METAL1_PIN: "Metal1.pin", METAL1_TEXT: "Metal1.text",
    METAL2: "Metal2", METAL2_PIN: "Metal2.pin", METAL2_TEXT: "Metal2.text",
    VIA2: "Via2", METAL3: "Metal3", METAL3_PIN: "Metal3.pin", METAL3_TEXT: "Metal3.text",
    PSD: "pSD", VIA1: "Via1", NWELL: "NWell", NBULAY: "nBuLay",
    THICKGATEOX: "ThickGateOx", PWELL_BLOCK: "PWell.block", TEXT: "TEXT",
    SALBLOCK: "SalBlock", EXTBLOCK: "EXTBlock", POLYRES: "PolyRes", BOUNDARY: "prBoundary",
}

# ============================================================================
# Rule values (nm)
# ============================================================================

# NWell
NW_A   = 620
NW_B1  = 1800
NW_C1  = 620
NW_D1  = 620
NW_E   = 240
NW_F   = 240

# PWell:block
PWB_A  = 620
PWB_E1 = 620
PWB_F  = 240

# nBuLay
NBL_A  = 1000
NBL_C  = 3200
NBL_D  = 2200
NBL_E  = 1000
NBL_F  = 500

# Activ
ACT_A  = 150
ACT_B  = 210
ACT_C  = 230

# ThickGateOx
TGO_A  = 270
TGO_B  = 270
TGO_C  = 340
TGO_F  = 860

# GatPoly
GAT_A3 = 450
GAT_A4 = 400
GAT_B  = 180
GAT_C  = 180
GAT_D  = 70

# pSD
PSD_A  = 310
PSD_C  = 180
PSD_C1 = 30
PSD_D  = 180
PSD_I1 = 400
PSD_J1 = 400

# EXTBlock
EXTB_A = 310
EXTB_B = 310
EXTB_C = 310

# SalBlock
SAL_A  = 420
SAL_B  = 420
SAL_C  = 200
SAL_D  = 200
SAL_E  = 200

# Cont
CNT_A  = 160
CNT_B  = 180
CNT_C  = 70
CNT_D  = 70
CNT_E  = 140
CNT_F  = 110

# ContBar
CNTB_A  = 160         # exact: the bar width is also a maximum
CNTB_A1 = 340
CNTB_D  = 70

# Metal1
M1_A   = 160
M1_B   = 180
M1_C1  = 50
M1_D   = 90000        # nm2, least area
M1_E   = 220
M1_F   = 600

# Via1
V1_A   = 190
V1_B   = 220
V1_B1  = 290
V1_C   = 10
V1_C1  = 50

# Via2 (the Vn rules)
VN_A   = 190
VN_B   = 220
VN_B1  = 290
VN_C   = 5
VN_C1  = 50

# Metal2 and Metal3 (the Mn rules)
MN_A   = 200
MN_B   = 210
MN_C   = 5
MN_C1  = 50
MN_D   = 144000       # nm2, least area
MN_E   = 240
MN_F   = 600

# Rppd
RPPD_A = 500
RPPD_B = 180
RPPD_C = 200          # exact: the SalBlock edge to Cont space is also a maximum
RPPD_D = 180
RPPD_E = 500

# Latch-up
LU_B   = 20000
LU_D1  = 6000


# ============================================================================
# Current density (SG13G2 Process Specification, Section 2.15)
# ============================================================================

# DC limits for 11 years at 105 degC. A line up to NARROW nm wide may carry
# the fixed current; a wider one carries its density times its width.
CURRENT = {
    METAL1: {"narrow": 360, "fixed_ma": 0.36, "ma_per_um": 1.0},
    METAL2: {"narrow": 300, "fixed_ma": 0.6,  "ma_per_um": 2.0},
    METAL3: {"narrow": 300, "fixed_ma": 0.6,  "ma_per_um": 2.0},
}
CUT_CURRENT_MA = {CONT: 0.3, VIA1: 0.4, VIA2: 0.4}


# ============================================================================
# MOS sizes (nm, width per finger)
# ============================================================================

# The kit's PyCells divide w by ng before they apply the width limits, so the
# width bounds hold for one finger, not for the whole device.
SG13_HV_NMOS = {
    "min_width":   300,      # nmosHV_minW
    "max_width":   10000,    # nmosHV_maxW
    "min_length":  450,      # nmosHV_minL
    "max_length":  10000,    # nmosHV_maxL
    "max_fingers": 100,      # nmosHV_maxNG
}

SG13_HV_PMOS = {
    "min_width":   300,      # pmosHV_minW
    "max_width":   10000,    # pmosHV_maxW
    "min_length":  400,      # pmosHV_minL
    "max_length":  10000,    # pmosHV_maxL
    "max_fingers": 100,      # pmosHV_maxNG
}

SG13_LV_NMOS = {
    "min_width":   150,      # nmos_minW
    "max_width":   10000,    # nmos_maxW
    "min_length":  130,      # nmos_minL
    "max_length":  10000,    # nmos_maxL
    "max_fingers": 100,      # nmos_maxNG
}

SG13_LV_PMOS = {
    "min_width":   150,      # pmos_minW
    "max_width":   10000,    # pmos_maxW
    "min_length":  130,      # pmos_minL
    "max_length":  10000,    # pmos_maxL
    "max_fingers": 100,      # pmos_maxNG
}

# The kit's rppd PyCell takes l as the length of one stripe and b as the
# number of bends between stripes.
SG13_RPPD = {
    "min_width":   500,        # rppd_minW
    "max_width":   1000000,    # rppd_maxW
    "min_length":  500,        # rppd_minL
    "max_length":  1000000,    # rppd_maxL
    "min_space":   180,        # rppd_minPS
    "max_space":   9990,       # rppd_maxPS
    "max_bends":   100,        # rppd_maxB
}

MOS_SIZES = {
    "sg13_hv_nmos": SG13_HV_NMOS,
    "sg13_hv_pmos": SG13_HV_PMOS,
    "sg13_lv_nmos": SG13_LV_NMOS,
    "sg13_lv_pmos": SG13_LV_PMOS,
}


def snap(value):
    """Round a length in nm to the 5 nm grid."""
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return int(value // GRID) * GRID


def snap_up(value):
    return -int(-value // GRID) * GRID
