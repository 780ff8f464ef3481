# ----------------------------------------------------------------------------
# nmos_tub.py    one hv NMOS in its isolated p-well tub
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

# the tub rides up to VCC, so it gets the PWell:block ring
BLOCK = Block(cell="nmos_tub", devices=["M1"], plan=SupplyPlan([12.0]))
