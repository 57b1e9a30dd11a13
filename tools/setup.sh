#!/usr/bin/env bash
# Sets up a machine for siatra: installs what the project imports and checks the EDA tools.
# The EDA tools (ngspice with XSPICE d_cosim, Icarus Verilog, Verilator, xschem, Magic,
# Yosys, OpenROAD with the stock flow at $FLOW_HOME, KLayout with its Python module at
# $PYTHON_EXE, the sky130A kit under $PDK_ROOT, and signoff) come with this kind of
# machine; a missing one fails the set-up.
set -euo pipefail

if ! command -v make >/dev/null; then
  apt-get update -qq && apt-get install -y -qq make
fi
python3 -m pip install -q --disable-pip-version-check pytest numpy matplotlib

missing=""
for tool in ngspice iverilog vvp verilator xschem magic yosys openroad klayout signoff; do
  command -v "$tool" >/dev/null || missing="$missing $tool"
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || missing="$missing sky130A-under-PDK_ROOT"
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || missing="$missing stock-flow-at-FLOW_HOME"
[ -f /usr/local/lib/ngspice/ivlng.so ] || missing="$missing ivlng.so"
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || missing="$missing klayout-module-at-PYTHON_EXE"
if [ -n "$missing" ]; then
  echo "missing tools:$missing"
  exit 1
fi
echo "siatra set-up: tools present, Python packages installed"
