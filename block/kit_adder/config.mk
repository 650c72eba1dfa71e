# the comparison block: kit cells only, else bupal_adder8's settings (block/config.mk)
KIT_ADDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BUPAL_HOME := $(abspath $(KIT_ADDER)/../..)

export DESIGN_NAME = kit_adder8
export DESIGN_NICKNAME = kit_adder8
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(BUPAL_HOME)/build/kit_adder

export VERILOG_FILES = $(KIT_ADDER)/kit_adder8.v
export SDC_FILE = $(KIT_ADDER)/constraint.sdc

# the adder's $alu goes to the liberty ABC as the flow's Kogge-Stone map, without Yosys's generic abc
export SYNTH_ARGS = -noabc

# fill cells only: the platform's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export CORE_UTILIZATION = 25
export USE_FILL = 1
export OR_SEED = 1
export NUM_CORES := $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
