#!/bin/sh
# Stock flow on the loop logic
set -eu

# Place the work folder, relative to the caller
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
stage=${2:-finish}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results="$work/results/asap7/lanclk_logic/base"

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" "$@"
}

setting() {
  value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
  test -n "$value" || { echo "flow: no $1 from the flow" >&2; exit 1; }
}

# Copy the libraries without the cells kept out
if [ ! -f "$work/library/done" ]; then
  setting DONT_USE_CELLS
  patterns=$value
  for variable in WC_NLDM_LIB_FILES BC_NLDM_LIB_FILES; do
    setting $variable
    python3 "$here/trim_liberty.py" "$work/library" "$patterns" $value
  done
  touch "$work/library/done"
fi

# Check the constraints on the floorplan
if [ "$stage" = floorplan ]; then
  echo "flow: floorplan into $work"
  flow "$results/2_1_floorplan.odb"
  setting WC_NLDM_LIB_FILES
  LANCLK_LIBS="$value" LANCLK_RESULTS="$results" LANCLK_CORNER=slow LANCLK_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -exit "$here/floorplan.tcl" > "$work/report_floorplan.txt" 2>&1
  echo "flow: done"
  exit 0
fi
test "$stage" = finish || { echo "flow: unknown stage $stage" >&2; exit 1; }

# Run the flow to the routed layout
echo "flow: stock flow into $work"
flow finish

# Time the routed design one library corner at a time
# The kit's own libraries are read here, not the run-time copies.
for corner in slow fast; do
  echo "flow: timing the routed design with the $corner library"
  setting "$(test $corner = slow && echo WC || echo BC)_NLDM_LIB_FILES"
  LANCLK_LIBS="$value" LANCLK_RESULTS="$results" LANCLK_CORNER="$corner" \
    LANCLK_SDC="$here/constraint.sdc" openroad -no_init -no_splash -exit "$here/report.tcl" > "$work/report_$corner.txt" 2>&1
done
echo "flow: done"
