DESIGN_NAME = csa_add3
DESIGN_SUMMARY = The block csa_add3 adds three 4-bit operands, R[5:0] = X + Y + Z, with a carry-save row of four ilde_fa_1 and a ripple of two ilde_ha_1 and two ilde_fa_1.

VERILOG_FILES = block/csa_add3.v
SDC_FILE = block/csa_add3.sdc
CORE_UTILIZATION = 50

MODEL = block/csa_add3_model.v
