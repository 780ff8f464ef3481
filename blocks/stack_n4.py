# ----------------------------------------------------------------------------
# stack_n4.py    4-high isolated hv NMOS stack, SNK to electrode
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

# Each tub's NWell ring sits on its drain. With the electrode at 12 V the off
# stack holds its nodes near 3, 6 and 9 V, so only N4's tub passes 9.9 V.
BLOCK = Block(cell="stack_n4", devices=["N1", "N2", "N3", "N4"], plan=SupplyPlan([3.0, 6.0, 9.0, 12.0]))
