# ----------------------------------------------------------------------------
# guard_nmos.py    hv NMOS in p-tap and n-tap guard rings
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

BLOCK = Block(cell="guard_nmos", devices=["M1"], plan=SupplyPlan([3.3]), well="substrate", guards=("VDDH",))
