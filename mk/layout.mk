# LAYOUTS FROM MAGIC
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := coltrac_output coltrac_comp_lower coltrac_comp_upper

layout: $(DRAWN:%=build/layout/%.gds)

# each script runs in a folder of its own, where Magic leaves its subcells
build/layout/%.gds: layout/%.tcl scripts/gds_layers.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "$@: Magic wrote no $*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

clean-layout:
	rm -rf build/layout

.PHONY: layout clean-layout
