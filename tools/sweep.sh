#!/bin/sh
# ============================================================================
# sweep.sh                   longer sweeps outside CI, into runs/
# ============================================================================
# Each sweep appends what it printed, failures too, to runs/<name>.txt.
set -u
what=${1:-}
mkdir -p runs
case "$what" in
# ---- crossings: each block's shortest bench at tools/crossings.toml's corners ---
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
