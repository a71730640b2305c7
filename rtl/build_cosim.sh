#!/bin/sh
# Compiles apc_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng") into build/cosim/apc_ctrl.vvp,
# the file that benches/include/ctrl_cosim.sp loads. Built, never committed.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$ROOT/build/cosim"
iverilog -g2012 -s apc_ctrl -o "$ROOT/build/cosim/apc_ctrl.vvp" "$ROOT/rtl/apc_ctrl.sv"
