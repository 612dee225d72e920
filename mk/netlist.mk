# NETLISTS FROM XSCHEM
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
LEAVES := coltrac_input coltrac_output coltrac_comp_lower coltrac_comp_upper coltrac_bias coltrac_column_bias coltrac_boost

netlist: $(LEAVES:%=build/netlist/%.spice) $(LEAVES:%=build/lvs/%.spice)

# the array top is typed out by its generator and committed
netlist: spice/coltrac_array.spice

spice/coltrac_array.spice: spice/coltrac_array.tcl
	tclsh spice/coltrac_array.tcl

# xschem exits 1 with no netlist when its user folder is missing
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist -N $*.spice $*.sch
	@sed -i '/^\*\* sch_path:/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# wire loads are lvs_ignore, so this copy has none
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o ../build/lvs -N $*.spice $*.sch
	@sed -i '/^\*\* sch_path:/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean-netlist:
	rm -rf build/netlist build/lvs

.PHONY: netlist clean-netlist
