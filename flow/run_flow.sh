#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  stock OpenROAD flow of cedstore_ctrl and its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=build/flow
results=$work/results/sky130hd/cedstore_ctrl/base
reports=$work/reports/sky130hd/cedstore_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no stock flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "the sky130A kit is missing under PDK_ROOT"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# The stock flow tracks its RTL and SDC but not its settings, so a changed
# config.mk starts it afresh.
if [ -f $work/config.mk ] && ! cmp -s flow/config.mk $work/config.mk; then
  rm -rf $work
fi
mkdir -p $work
export TMPDIR=/tmp
make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  CEDSTORE_ROOT="$root" WORK_HOME="$root/$work" finish >$work/make.log 2>&1 ||
  { tail -n 30 $work/make.log; fail "the stock flow stopped, see $work/make.log"; }
cp flow/config.mk $work/config.mk

for file in 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
  [ -s $results/$file ] || fail "no $file in $results"
done
[ -f $reports/5_route_drc.rpt ] || fail "no routing DRC report"

# ----------------------------------------------------------------------------
# Netlist for the transistor runs
# ----------------------------------------------------------------------------

# Files are replaced only when they change, because the logic testbenches
# may be reading them while sign-off runs this script.
cmp -s $results/6_final.v $work/cedstore_ctrl.v || cp $results/6_final.v $work/cedstore_ctrl.v
python3 scripts/gen_ctrl_spice.py $work/cedstore_ctrl.v $work/cedstore_ctrl.spice.new
if cmp -s $work/cedstore_ctrl.spice.new $work/cedstore_ctrl.spice; then
  rm $work/cedstore_ctrl.spice.new
else
  mv $work/cedstore_ctrl.spice.new $work/cedstore_ctrl.spice
fi

# ----------------------------------------------------------------------------
# Slack, one library at a time, and violations
# ----------------------------------------------------------------------------

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$(sed -n 's/^export SLOW_LIB_FILES *= *\$(LIB_DIR)\///p' flow/config.mk)
fast=$(sed -n 's/^export FAST_LIB_FILES *= *\$(LIB_DIR)\///p' flow/config.mk)
[ -n "$slow" ] && [ -n "$fast" ] || fail "no corner libraries in flow/config.mk"

for corner in slow fast; do
  lib=$lib_dir/$([ $corner = slow ] && echo "$slow" || echo "$fast")
  FLOW_LIB=$lib FLOW_RESULTS=$results openroad -no_init -no_splash -exit flow/slack.tcl \
    >$work/slack_$corner.log 2>&1 || { cat $work/slack_$corner.log; fail "timing at $corner stopped"; }
done

FLOW_RESULTS=$results openroad -no_init -no_splash -exit flow/antenna.tcl >$work/antenna.log 2>&1 ||
  { cat $work/antenna.log; fail "antenna check stopped"; }

python3 scripts/flow_figures.py $work/slack_slow.log $work/slack_fast.log \
  $reports/5_route_drc.rpt $work/antenna.log
