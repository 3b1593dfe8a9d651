export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export RTL_DIR = $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/rx_ctrl.f))
export SDC_FILE = $(abspath $(FLOW_DIR)/rx_ctrl.sdc)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS

# synth's own ABC pass turns every sum into a ripple chain before the speed script sees it, and
# sky130hd's full-adder cells carry at about 0.9 ns a bit at ss
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
