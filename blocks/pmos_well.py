# ----------------------------------------------------------------------------
# pmos_well.py    one hv PMOS in its own NWell
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

BLOCK = Block(cell="pmos_well", devices=["M1"], plan=SupplyPlan([3.3]))
