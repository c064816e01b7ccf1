# ============================================================================
# Makefile.inc               far_core layout, written into build/layout
# ============================================================================
# Included by the top Makefile, and usable alone (make -f layout/Makefile.inc layout).

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png

# ---- far_core.gds from layout/far_core.tcl, Magic and the kit's generators ---
# Always rebuilt (about a second). A Tcl error leaves no GDS; a kit procedure that
# refuses a size only prints "must be at least": either fails the target.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/far_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/far_core.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@! grep "must be at least" build/layout/magic.log || { rm -f build/layout/far_core.gds; echo "layout: a kit procedure refused a size"; exit 1; }
	@grep '^far_core:' build/layout/magic.log

# ---- doc/img/far_core_layout.png from that GDS, KLayout ----------------------
layout-png: layout
	$(LAYOUT_PYTHON) tools/layout_png.py
