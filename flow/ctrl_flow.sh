#!/usr/bin/env bash
# Start-up controller through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/ihp-sg13g2/ldo_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
klayout_python=${PYTHON_EXE:-python3}

log() {
  echo "ctrl_flow: $*" >&2
}

fail() {
  log "error: $*"
  exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/sta" "$work/drc" "$work/density"
cd "$root"

# Run the stock flow
# The outer make's flags and variables are dropped, so that the flow's own make reads only its config.
log "stock flow on ihp-sg13g2, 2 cores (build/flow/flow.log)"
start=$SECONDS
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || fail "the flow stopped, see build/flow/flow.log"
test -f "$results/6_final.odb" -a -f "$results/6_final.gds" || fail "the flow left no final block"
log "flow done in $((SECONDS - start)) s"

# Extract each corner and count unrouted nets
export CTRL_RESULTS=$results CTRL_STA_DIR=$work/sta CTRL_SDC=$root/flow/ctrl/ldo_ctrl.sdc
log "extraction"
openroad -no_init -exit flow/ctrl/extract.tcl > "$work/sta/extract.log" 2>&1 \
  || fail "extraction stopped, see build/flow/sta/extract.log"

# Time each corner alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log "OpenSTA at the $corner corner"
  CTRL_CORNER=$corner CTRL_LIBERTY=$liberty sta -no_init -exit flow/ctrl/sta.tcl > "$work/sta/$corner.log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner, see build/flow/sta/$corner.log"
done

# Run the kit's DRC deck on one thread
# The deck exits with 1 for violations as well as for a failure, so its report and log are judged instead.
log "KLayout DRC"
start=$SECONDS
"$klayout_python" "$drc_deck" --path="$results/6_final.gds" --topcell=ldo_ctrl --run_dir="$work/drc" \
  --mp=1 --no_density > "$work/drc/run_drc.log" 2>&1 || true
log "KLayout DRC done in $((SECONDS - start)) s"

# Record the density, which the whole chip must meet
"$klayout_python" "$drc_deck" --path="$results/6_final.gds" --topcell=ldo_ctrl --run_dir="$work/density" \
  --density_only > "$work/density/run_drc.log" 2>&1 || true

# Print the rows
python3 scripts/ctrl_flow_rows.py --work "$work" --summary "$work/violations.txt"
