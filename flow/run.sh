#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# Each run has its own folder: the sign-off run's, or build/flow for make flow.
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# FRESH RUN
# The stock Makefile does not track config.mk, so every run starts from an empty WORK_HOME.
rm -rf "$work"
mkdir -p "$work"

# FLOW
# make runs from the work folder so that nothing is written under FLOW_HOME.
start=$SECONDS
cd "$work"
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed ($work/flow.log)" >&2
  exit 1
fi
echo "run.sh: flow finished in $((SECONDS - start)) s" >&2

# FIGURES
python3 "$root/flow/figures.py" "$work"
