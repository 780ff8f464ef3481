# ----------------------------------------------------------------------------
# stack_p4.py    4-high hv PMOS stack, VCC to electrode
# ----------------------------------------------------------------------------

from genstack.block import Block
from genstack.stack import SupplyPlan

# A conducting stack lifts every NWell to near VCC, so all four get the
# PWell:block ring.
BLOCK = Block(cell="stack_p4", devices=["P1", "P2", "P3", "P4"], plan=SupplyPlan([12.0, 12.0, 12.0, 12.0]))
