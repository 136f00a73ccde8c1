#!/bin/sh
# run.sh: alnorm_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform
# ihp-sg13g2, flow/config.mk) from synthesis to the final routed layout, then its final timing at
# the slow and the fast corner (flow/sta.tcl), one corner a session.
# Usage: flow/run.sh [WORK]. WORK is $SIGNOFF_DIR/orfs under signoff, else build/flow; ORFS's
# logs, objects, reports and results go there, fresh each run; nothing is written in $FLOW_HOME.
# Two threads (NUM_CORES). The tools run with HOME (and Qt's XDG_RUNTIME_DIR) in WORK, so what
# KLayout and OpenROAD keep there stays in the build folder whatever HOME is (empty or unset too).
# Exits non-zero when a step fails.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?names the stock flow (ORFS)}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta" "$work/home"
mkdir -p "$work/home/run" && chmod 700 "$work/home/run"
export HOME="$work/home" XDG_RUNTIME_DIR="$work/home/run"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish
results=$work/results/ihp-sg13g2/alnorm_ctrl/base
mkdir -p "$work/sta"
for corner in slow fast; do
  ALNORM_CORNER=$corner ALNORM_RESULTS=$results ALNORM_STA=$work/sta \
    ALNORM_SDC=$root/flow/constraint.sdc PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    ALNORM_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    "${OPENROAD_EXE:-openroad}" -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
    > "$work/sta/$corner.log" 2>&1 || { tail -20 "$work/sta/$corner.log"; exit 1; }
done
echo "flow: reports in $work"
