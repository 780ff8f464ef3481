# ----------------------------------------------------------------------------
# guard_nmos.py    hv NMOS in the substrate inside a p-tap guard ring
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

BLOCK = Block(cell="guard_nmos", devices=["M1"], plan=SupplyPlan([3.3]), well="substrate")
