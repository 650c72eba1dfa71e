export DESIGN_NAME = bupal_adder8
export DESIGN_NICKNAME = bupal_adder8
export PLATFORM = ihp-sg13g2

BUPAL_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(BUPAL_HOME)/block/rtl/bupal_adder8.v
export SDC_FILE = $(BUPAL_HOME)/block/constraint.sdc

# the library as `make` builds it; this platform reads the _TYP_ and _SLOW_ lists, never ADDITIONAL_LIBS
BUPAL_LEFS := $(wildcard $(BUPAL_HOME)/build/lef/*.lef)
BUPAL_GDS := $(wildcard $(BUPAL_HOME)/build/gds/*.gds)
ifeq ($(BUPAL_LEFS),)
  $(error block/config.mk: no LEF in $(BUPAL_HOME)/build/lef: run make first)
endif
export ADDITIONAL_LEFS = $(BUPAL_LEFS)
export ADDITIONAL_GDS = $(BUPAL_GDS)
export ADDITIONAL_TYP_LIBS = $(BUPAL_HOME)/build/lib/bupal_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BUPAL_HOME)/build/lib/bupal_slow_1p08V_125C.lib

# every bupal cell: else ABC maps plain logic onto cpl_d2s_1, undefined at A = A_N
export DONT_USE_CELLS = cpl_xor2_1 cpl_fa_1 cpl_s2d_1 cpl_d2s_1 cpl_xor2_2 cpl_and2_1 \
  cpl_or2_1 cpl_mux2_1 cpl_ha_1 cpl_fa_2 cpl_cla4_1 cmos_fa_1

# fill cells only: the platform's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# near 25%: the platform's power ring fails at 35% on a block this small (PDN-0185)
export CORE_UTILIZATION = 25
export USE_FILL = 1
export OR_SEED = 1
export NUM_CORES := $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
