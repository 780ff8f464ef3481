# ----------------------------------------------------------------------------
# unit.py    one hv NMOS in its tub
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

BLOCK = Block(cell="unit", devices=["M1"], plan=SupplyPlan([3.0]))
