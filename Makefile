BENCH ?= convey
CORNER ?= tt_3v3_27c
AT ?=
export PDK := ihp-sg13g2

.PHONY: all typical sim tests model-tests check plots datasheet clean

all: netlist layout

include mk/netlist.mk
include mk/devices.mk
include mk/layout.mk

# main job: the whole circuit at typical
typical: netlist
	signoff sim signoff/coltrac.toml convey --corner tt_3v3_27c

# one bench at one corner, e.g. make sim BENCH=loop CORNER=ss_3v0_125c AT=ix_ua=200
sim: netlist
	signoff sim signoff/coltrac.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

tests: model-tests
	tclsh tests/run.tcl

# the model's own testbench in Icarus Verilog and Verilator
model-tests:
	tclsh model/model_check.tcl build/model_check

# every configuration in signoff/, whole
check: netlist layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

# figures for doc/plots from the last make check; needs gnuplot
SPEC ?= build/signoff/coltrac/spec
plots:
	tclsh doc/plots.tcl $(SPEC)

# the datasheet's tables and curves from the last make check
datasheet: plots
	tclsh doc/datasheet.tcl $(SPEC)

clean: clean-netlist clean-devices clean-layout
	rm -rf build/signoff spec

# RUNS OUTSIDE CI, each recorded in doc/corners.rst
# crossings of the specification's ranges, on the benches of crossings/
crossings: netlist layout
	signoff run crossings/coltrac_crossings.toml --out build/signoff/crossings -v $(if $(JOBS),-j $(JOBS))

# the convey bench at the twelve crossings of supply, temperature and transistors
convey-crossings: netlist layout
	signoff run crossings/coltrac_convey_crossings.toml --out build/signoff/convey_crossings -v $(if $(JOBS),-j $(JOBS))

# 200 fixed-seed mismatch samples of the offset and convey benches at typical
mismatch200: netlist layout
	signoff sim signoff/coltrac.toml offset convey --corner tt_3v3_27c --samples 200 --out build/signoff/mismatch200 $(if $(JOBS),-j $(JOBS))

# THD and full linearity from the model fitted at typical, beside the transistors
model-records: netlist layout
	signoff sim signoff/coltrac.toml model thd --corner tt_3v3_27c --out build/signoff/records
	tclsh model/model_records.tcl build/signoff/records/spec

# the model's +-200 uA sweep timed against the transistors' at typical
model-timing: netlist layout
	signoff sim signoff/coltrac.toml model --corner tt_3v3_27c --out build/signoff/timing
	tclsh model/model_timing.tcl build/signoff/timing

# Vx and Iz after a full-scale reversal on the column bench at typical, with the
# boost straps open and closed; needs gnuplot. signoff sim exits non-zero on a
# missed row, which the open straps always give, so its status is ignored and the
# plot step fails instead when a run left no raw file.
column-plot: netlist layout
	-signoff sim signoff/coltrac.toml column --corner tt_3v3_27c --at straps=0 --out build/signoff/column_before
	-signoff sim signoff/coltrac.toml column --corner tt_3v3_27c --at straps=1 --out build/signoff/column_after
	tclsh doc/column_plot.tcl build/signoff/column_before build/signoff/column_after

.PHONY: crossings convey-crossings mismatch200 model-records model-timing column-plot
