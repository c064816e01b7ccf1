#!/bin/sh
# ============================================================================
# setup.sh                   tools and kit checked, Python packages installed
# ============================================================================
set -eu

# ---- EDA tools and kit: they come with the machine; a missing one fails ------
missing=""
for t in ngspice verilator iverilog signoff make git; do
    command -v "$t" >/dev/null 2>&1 || missing="$missing $t"
done
[ -z "$missing" ] || { echo "setup: missing tools:$missing" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }

# ---- the Python packages the project imports ---------------------------------
python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q -r requirements.txt
