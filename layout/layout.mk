# Layouts of the drawn blocks

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := preamp latch
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot
all: layout
layout: $(LAYOUTS) build/extracted/preamp.merged.spice

# Run each script in Magic's batch mode from the build folder, where it writes its GDS.
# A script that stops half way writes no GDS, so an old one is removed first.
build/layout/%.gds: layout/%.tcl layout/layout.mk
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: magic wrote no $@"; exit 1; }
	@echo "layout: wrote $@"

# Plot both layouts side by side
layout-plot: doc/layout.png
doc/layout.png: $(LAYOUTS) layout/plot_layout.py
	$(PLOT_PYTHON) layout/plot_layout.py $@ $(LAYOUTS)

# Merge the preamplifier's extracted fingers, one PSP instance for each schematic device
# Magic extracts every finger as a transistor of its own, and every one costs a model
# evaluation at each Newton iteration of the converter runs.
build/extracted/preamp.merged.spice: build/layout/preamp.gds layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml preamp
	$(PYTHON) layout/merge_fingers.py build/extracted/preamp.spice $@
