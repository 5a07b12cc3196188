XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := laota_pair laota_ea laota_load laota_stage2 laota_cmfb laota_bias laota_rnet
NETLISTS := $(CELLS:%=build/cells/%.spice)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := laota_pair laota_ea

.PHONY: all netlist layout layout-rules layout-png sim-sine test signoff well-span crossings \
        tail-compare datasheet model-params model-tb model-test model-thd model-cm clean

all: netlist layout

netlist: $(NETLISTS)

# xschem needs its own folder in HOME, and parallel runs need the memory undo
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs in a folder of its own for each cell, and the script writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "no GDS from layout/$*.tcl"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

layout-rules: layout
	python3 layout/rule_margins.py $(LAYOUTS:%=build/layout/%.gds)

layout-png: layout
	python3 layout/render.py $(LAYOUTS:%=build/layout/%.gds) --out doc

# Magic writes rhigh without nSD and EXTBlock, so a fix-up adds them to its GDS
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

build/layout/laota_ea.gds: layout/laota_ea.tcl layout/laota_ea_marks.py
	@mkdir -p build/layout/laota_ea
	@rm -f build/layout/laota_ea/laota_ea.gds
	cd build/layout/laota_ea && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/laota_ea.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/laota_ea_marks.py build/layout/laota_ea/laota_ea.gds $@

sim-sine: netlist layout
	signoff sim signoff/laota.toml sine --corner tt

test: netlist
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist layout
	signoff run signoff/laota.toml
	signoff run signoff/laota_core.toml

# The pair device alone at every process, supply, temperature and gate common mode; outside CI.
JOBS ?= 2
WELL_SPAN_PROCESSES := tt ss ff sf fs

well-span:
	@mkdir -p build
	for process in $(WELL_SPAN_PROCESSES); do \
	    signoff sim signoff/sweeps/wellspan.toml wellspan --corner $$process \
	        --at vdd=1.14,1.2,1.26 --at temp=0,27,70 -j $(JOBS) --out build/wellspan/$$process \
	        > build/wellspan.$$process.log || exit 1; \
	done
	python3 benches/wellspan_report.py build/wellspan | tee build/wellspan.txt

# The shortest benches at the specification's crossings; outside CI.
CROSSINGS := slow_cold_high,fast_hot_low,tt_low_cold,slow_cold_bcs,fast_hot_wcs

# signoff sim exits 1 when a row misses, so only a worse exit stops here.
crossings: netlist layout
	signoff sim signoff/sweeps/crossings.toml cm stb startup sine --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings > build/crossings.txt; \
	    status=$$?; cat build/crossings.txt; [ $$status -le 1 ] || exit $$status

# A long-tailed pair against LAOTA's pair over the supply, and the picture; outside CI.
TAIL_SUPPLIES := 1.0,1.05,1.1,1.15,1.2,1.25,1.3,1.35,1.4,1.45,1.5
TAIL_CORNERS  := tt,slow_cold,fast_hot

tail-compare: netlist layout
	signoff sim signoff/sweeps/tailcompare.toml tailed paircurrent --corner $(TAIL_CORNERS) \
	    --at vdd=$(TAIL_SUPPLIES) -j $(JOBS) --out build/tail-compare > build/tail-compare.txt
	python3 benches/tail_compare.py build/tail-compare --out doc/tail_compare.png

# The datasheet's figures at the typical corner and both extremes; outside CI.
# signoff sim exits 1 when a row misses, and cm_current misses at slow_cold and fast_hot (pending),
# so only a worse exit stops here. The plots then fail on any missing or garbled run file.
datasheet: netlist layout
	signoff sim signoff/laota.toml ac cm startup sine model --corner tt,slow_cold,fast_hot --samples 0 \
	    -j $(JOBS) --out build/datasheet > build/datasheet.log; \
	    status=$$?; cat build/datasheet.log; [ $$status -le 1 ] || exit $$status
	python3 doc/datasheet_plots.py build/datasheet --out doc

# MODEL
# The model bench writes laota_params.svh into a folder for each corner, and any folder holding one will do.
MODEL_PARAMS ?= build/model-test/spec/model/tt

model-params:
	@test -f $(MODEL_PARAMS)/laota_params.svh || { echo "no laota_params.svh in $(MODEL_PARAMS)"; exit 1; }

model-tb: model-params
	@mkdir -p build/model-tb
	iverilog -g2012 -I $(MODEL_PARAMS) -I model -o build/model-tb/laota_tb.vvp model/laota.sv model/laota_tb.sv
	vvp -n build/model-tb/laota_tb.vvp +check +response=build/model-tb/model_response.txt

model-test: netlist layout
	signoff sim signoff/laota.toml model --corner tt --samples 0 --out build/model-test
	$(MAKE) model-tb

# THD against amplitude and the whole common-mode range, outside CI
model-thd: model-params
	@mkdir -p build/model-records
	iverilog -g2012 -I $(MODEL_PARAMS) -I model -o build/model-records/laota_thd_tb.vvp model/laota.sv model/laota_thd_tb.sv
	vvp -n build/model-records/laota_thd_tb.vvp +table=build/model-records/thd.txt

model-cm: model-params
	@mkdir -p build/model-records
	iverilog -g2012 -I $(MODEL_PARAMS) -I model -o build/model-records/laota_cm_tb.vvp model/laota.sv model/laota_cm_tb.sv
	vvp -n build/model-records/laota_cm_tb.vvp +table=build/model-records/cm.txt

clean:
	rm -rf build
