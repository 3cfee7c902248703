#!/bin/sh
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl
iverilog -g2012 -o build/rtl/orrbq_cal.vvp rtl/orrbq_cal.sv
