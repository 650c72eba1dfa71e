#!/usr/bin/env bash
# the report's figures: builds kit_adder8 (build/kit_adder), then measures it and the CPL block
# (build/block, built by block/config.mk) into build/kit_adder/figures
#   NUM_CORES=3 bash block/kit_adder/figures.sh
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp TERM=xterm
cores=${NUM_CORES:-$(python3 -c 'import os; print(len(os.sched_getaffinity(0)))')}
out=build/kit_adder/figures
mkdir -p "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/block/kit_adder/config.mk" NUM_CORES="$cores" \
  > build/kit_adder/flow.log 2>&1 || { tail -20 build/kit_adder/flow.log; exit 1; }

# the kit's Liberty, as block/sta.tcl reads it in `make block`; the flow read its platform's older
# copy, which stands beside it in *_flowlib.txt
kitlib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
flowlib=$FLOW_HOME/platforms/ihp-sg13g2/lib
models=(views/verilog/cpl_s2d_1.v views/verilog/cpl_fa_1.v views/verilog/cpl_xor2_1.v views/verilog/cpl_d2s_1.v)
for top in kit_adder8 bupal_adder8; do
  if [ $top = kit_adder8 ]; then
    res=build/kit_adder/results/ihp-sg13g2/kit_adder8/base; extra=(); bupal=0
  else
    res=build/block/results/ihp-sg13g2/bupal_adder8/base; extra=("${models[@]}"); bupal=1
  fi
  for f in 6_final.v 6_final.sdc 6_final.spef 6_final.odb; do
    [ -f "$res/$f" ] || { echo "figures.sh: $res/$f missing" >&2; exit 1; }
  done
  CELLS_ODB=$res/6_final.odb openroad -no_splash -exit block/kit_adder/cells.tcl > "$out/${top}_cells.txt"
  python3 block/kit_adder/activity.py "$res/6_final.v" $top "$out/$top.vcd" "${extra[@]}" \
    > "$out/${top}_activity.txt"
  for corner in typ_1p20V_25C slow_1p08V_125C; do
    libs="$kitlib/sg13g2_stdcell_$corner.lib"
    [ $bupal = 1 ] && libs="$libs build/lib/bupal_$corner.lib"
    export STA_TOP=$top STA_NETLIST=$res/6_final.v STA_SDC=$res/6_final.sdc \
      STA_SPEF=$res/6_final.spef STA_LIBERTY="$libs"
    sta -no_splash -exit block/sta.tcl > "$out/${top}_sta_$corner.txt"
    STA_LIBERTY=${libs/$kitlib/$flowlib} sta -no_splash -exit block/sta.tcl \
      > "$out/${top}_sta_${corner}_flowlib.txt"
    if [ $corner = typ_1p20V_25C ]; then
      STA_VCD=$out/$top.vcd sta -no_splash -exit block/kit_adder/power.tcl > "$out/${top}_power_vcd.txt"
      STA_ACTIVITY=0.2 sta -no_splash -exit block/kit_adder/power.tcl > "$out/${top}_power_prop.txt"
    fi
    unset STA_TOP STA_NETLIST STA_SDC STA_SPEF STA_LIBERTY
  done
done
grep -H 'reg2reg_delay_ns\|reg2reg_min_period_ns\|total_uw\|cell_area_um2\|core_area_um2\|^cells =' "$out"/*.txt
