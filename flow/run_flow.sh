#!/usr/bin/env bash
# adc_control through the stock ORFS flow: flow/run_flow.sh WORK_DIR [TARGET]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
target=${2:-finish}

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" SAVCYC_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 "$target"
