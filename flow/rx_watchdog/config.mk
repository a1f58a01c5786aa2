# =============================================================================
# config.mk  OpenROAD flow of rx_watchdog
# =============================================================================

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
include $(BLOCK_DIR)../platform.mk

export DESIGN_NAME   = rx_watchdog
export VERILOG_FILES = $(ROOT)/logic/rx_watchdog.sv
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc
