# ============================================================================
# Makefile.inc               the search logic's place and route
# ============================================================================
# Included by the top Makefile, so paths run from the top. `make sar-flow` runs flow/run.sh in
# build/flow.

.PHONY: sar-flow
sar-flow:
	sh flow/run.sh
