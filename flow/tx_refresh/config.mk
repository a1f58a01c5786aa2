# =============================================================================
# config.mk  OpenROAD flow of tx_refresh
# =============================================================================

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
include $(BLOCK_DIR)../platform.mk

export DESIGN_NAME   = tx_refresh
export VERILOG_FILES = $(ROOT)/logic/tx_control.sv $(ROOT)/logic/tx_refresh.sv
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc
