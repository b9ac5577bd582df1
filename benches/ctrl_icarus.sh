#!/usr/bin/env bash
# ============================================================================
# ctrl_icarus.sh  logic testbenches in Icarus
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "ctrl_icarus: $*" >&2; exit 1; }

work=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$work"
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=build/flow/cedstore_ctrl.v
flags=(-g2012 -Wall -Wno-timescale -Wno-implicit-dimensions)

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done

# run NAME SOURCES...: compile, simulate and keep the log
run() {
  local name=$1
  shift
  iverilog "${flags[@]}" -o "$work/$name.vvp" "$@" || fail "$name does not compile"
  vvp -n "$work/$name.vvp" >"$work/$name.log" || fail "$name stopped"
}

# figure NAME LOG: the one 'NAME = N' line of a log
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "$2 holds no single $1"
  printf '%s\n' "$value"
}

case "${1:-}" in
  tb)
    run ctrl_tb rtl/cedstore_ctrl.sv model/cedstore_model.sv benches/ctrl_clock.sv \
      benches/ctrl_check.sv benches/ctrl_tb.sv
    grep -v '^benches/.*\$finish called' "$work/ctrl_tb.log"
    figure failures "$work/ctrl_tb.log" >/dev/null
    ;;
  reset)
    [ -d "$cells" ] || fail "no cell Verilog under $cells"
    [ -s "$gates" ] || fail "no gate-level netlist $gates (make flow)"
    run ctrl_reset_rtl rtl/cedstore_ctrl.sv benches/ctrl_clock.sv benches/ctrl_reset.sv
    run ctrl_reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" \
      "$cells/sky130_fd_sc_hd.v" "$gates" benches/ctrl_clock.sv benches/ctrl_reset.sv
    rtl=$(figure unknowns "$work/ctrl_reset_rtl.log")
    netlist=$(figure unknowns "$work/ctrl_reset_gates.log")
    grep '^unknown run' "$work/ctrl_reset_rtl.log" "$work/ctrl_reset_gates.log" || true
    echo "unknowns_rtl = $rtl"
    echo "unknowns_gates = $netlist"
    echo "unknowns = $((rtl + netlist))"
    ;;
  *)
    echo "usage: ctrl_icarus.sh tb|reset" >&2
    exit 2
    ;;
esac
