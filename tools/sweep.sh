#!/bin/sh
# Longer sweeps outside CI; each appends what it printed, failures too, to runs/<name>.txt.
#   sh tools/sweep.sh crossings : each block's shortest bench at the crossings the specification's
#                                 ranges allow (tools/crossings.toml): slow and cold at the high supply,
#                                 fast and hot at the low supply, and the passives against the transistors
set -u
what=${1:-}
mkdir -p runs
case "$what" in
crossings)
    out=runs/crossings.txt
    corners=ss_1v98_0C,ff_1v62_70C,ff_1v98_0C_rchigh,ss_1v62_70C_rclow
    {
        echo "# $(date -u +%Y-%m-%d) signoff sim tools/crossings.toml at $corners (schematic)"
        for b in dac cmp null startup core_dc trim; do
            signoff sim tools/crossings.toml $b --corner $corners -j 4 --out build/signoff/x_$b 2>&1 | grep -v '^Not a sign-off'
        done
    } | tee -a "$out"
    ;;
*)
    echo "usage: sh tools/sweep.sh crossings" >&2
    exit 2
    ;;
esac
