# LAYOUTS FROM MAGIC
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := coltrac_output coltrac_comp_lower coltrac_comp_upper

layout: $(DRAWN:%=build/layout/%.gds)

# each script runs in a folder of its own, where Magic leaves its subcells
# Only the drawn cells have a rule, since layout/ also holds the Tcl helpers.
$(DRAWN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/gds_layers.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "$@: Magic wrote no $*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

clean-layout:
	rm -rf build/layout

.PHONY: layout clean-layout

# PICTURES OF THE DRAWN CELLS
# Magic flattens each cell, a Tcl script draws its main layers into a PPM and
# ImageMagick turns that into a PNG.
layout-plots: $(DRAWN:%=doc/plots/%.png)

doc/plots/%.png: build/layout/%.gds layout/layout_plot.tcl layout/layout_picture.tcl
	@rm -rf build/plots/$* && mkdir -p build/plots/$*
	cp $< build/plots/$*/$*.gds
	cd build/plots/$* && PLOT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/layout_plot.tcl > magic.log 2>&1 < /dev/null
	tclsh layout/layout_picture.tcl build/plots/$*/$*_flat.gds build/plots/$*/$*.ppm 900
	convert build/plots/$*/$*.ppm -strip $@

# the project's own measure of LU.b and the wide-line spacing
rules: layout
	tclsh layout/rules.tcl $(DRAWN:%=build/layout/%.gds)

.PHONY: layout-plots rules
