DESIGN_NAME = ilde_block
DESIGN_SUMMARY = The test block ilde_block is a 4-bit ripple-carry adder (P = A + B) of one ilde_ha_1 and three ilde_fa_1, with one ilde_dfa_1 beside it on ports of its own.

VERILOG_FILES = block/ilde_block.v
SDC_FILE = block/ilde_block.sdc
CORE_UTILIZATION = 50

# the dynamic adder needs its precharge protocol, so the block has its own testbench
MODEL = block/ilde_block_model.v
TESTBENCH = block/tb_ilde_block.v

CHAIN_FROM = A[0] B[0]
CHAIN_TO = P[4]
CHAIN_CELLS = ilde_ha_1 ilde_fa_1
