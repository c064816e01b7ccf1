# ============================================================================
# post.py                    frame of every post script
# ============================================================================
"""The frame every post script shares: read $SIGNOFF_DIR, compute the figures, print "name = value";
a missing folder or a figure that can't be measured exits non-zero (the run then gives no value)."""
import os
import sys

from meas.fit import MeasureError


def run(name, figures):
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{name} post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        f = figures(run_dir)
    except MeasureError as e:
        print(f"{name} post: {e}", file=sys.stderr)
        return 1
    for k, val in f.items():
        print(f"{k} = {val:.6g}")
    return 0
