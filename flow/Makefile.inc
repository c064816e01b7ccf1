# ============================================================================
# Makefile.inc               the search logic's place and route
# ============================================================================
# Included by the top Makefile, so paths run from the top.

.PHONY: sar-flow

# ---- flow/run.sh, in build/flow ----------------------------------------------
sar-flow:
	sh flow/run.sh
