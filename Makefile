# tools/pick-python reads PYTHON when it is set
export PYTHON
RECORD ?= design/vga.sizing.json
VENV := .venv
HDL := .venv-hdl
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venvs tables theory size predict saturation netlist layout guard-ring extract signoff test clean

all: size netlist layout guard-ring extract predict saturation signoff

venvs: $(VENV)/.done $(HDL)/.done

$(VENV)/.done: pyproject.toml
	python=$$(tools/pick-python) && $$python -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

$(HDL)/.done: requirements-hdl.txt
	python=$$(tools/pick-python) && $$python -m venv $(HDL)
	$(HDL)/bin/pip install -q -r requirements-hdl.txt
	touch $@

tables: build/tables/.done

build/tables/.done: alegainsizer/tables.py alegainsizer/ngspice.py $(VENV)/.done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(VENV)/bin/alegainsizer tables --out build/tables
	touch $@

theory: tables
	$(VENV)/bin/alegainsizer theory --record $(RECORD)

# writes build/sizing and reports where it differs from the committed record, which it never writes over
size: tables
	$(VENV)/bin/alegainsizer size vga --record $(RECORD) --out build/sizing/vga.sizing.json

# checks the committed prediction against the tables; PREDICT_FLAGS= writes it afresh
PREDICT_FLAGS ?= --check
predict: tables netlist
	$(VENV)/bin/alegainsizer predict gain_cell --record $(RECORD) --out design/gain_cell.prediction.csv \
		$(PREDICT_FLAGS) --pole build/netlist/gain_cell.spice
	$(VENV)/bin/alegainsizer predict vga --record $(RECORD) --out design/vga.prediction.csv $(PREDICT_FLAGS)

# stands in for the saturation row, which no bench can judge on renumbered extracted devices
saturation: netlist $(VENV)/.done
	$(VENV)/bin/alegainsizer prove vga --saturation

netlist: build/netlist/gain_cell.spice build/netlist/vga.spice build/netlist/vga_offset_loop.spice \
	build/netlist/vga_control.spice

build/netlist/gain_cell.spice: generators/gain_cell.py $(RECORD) $(HDL)/.done
	$(HDL)/bin/python generators/gain_cell.py $(RECORD) $@

build/netlist/vga.spice: generators/vga.py generators/gain_cell.py $(RECORD) $(HDL)/.done
	$(HDL)/bin/python generators/vga.py $(RECORD) $@

build/netlist/vga_offset_loop.spice: generators/offset_loop.py generators/vga.py generators/gain_cell.py $(RECORD) $(HDL)/.done
	$(HDL)/bin/python generators/offset_loop.py $(RECORD) $@

build/netlist/vga_control.spice: generators/control.py generators/vga.py generators/gain_cell.py $(RECORD) $(HDL)/.done
	$(HDL)/bin/python generators/control.py $(RECORD) $@

layout: build/layout/gain_cell.gds build/layout/vga_offset_loop.gds build/layout/vga_control.gds build/layout/vga.gds

build/layout/gain_cell.gds: layout/gain_cell.tcl layout/geometry.tcl $(RECORD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	GAIN_CELL_RECORD=$(RECORD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/gain_cell.tcl < /dev/null

build/layout/vga_offset_loop.gds: layout/offset_loop.tcl layout/geometry.tcl $(RECORD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	OFFSET_LOOP_RECORD=$(RECORD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/offset_loop.tcl < /dev/null

build/layout/vga_control.gds: layout/control.tcl layout/geometry.tcl $(RECORD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	CONTROL_RECORD=$(RECORD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/control.tcl < /dev/null

# the top cell places the three parts as their GDS stand
build/layout/vga.gds: layout/vga.tcl layout/geometry.tcl build/layout/gain_cell.gds build/layout/vga_offset_loop.gds \
	build/layout/vga_control.gds
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga.tcl < /dev/null

# the project's own check of the ring around the integrator, which the kit's DRC deck does not ask for
guard-ring: build/layout/vga_offset_loop.gds build/layout/vga.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	status=0; for gds in build/layout/vga_offset_loop.gds build/layout/vga.gds; do \
		$(PYTHON_EXE) layout/guard_ring.py $$gds || status=1; done; exit $$status

# the compact RC view of the top cell that the benches run on: Magic's two extractions of the
# flattened layout, joined and reduced by alegainsizer reduce
extract: build/extract/vga.spice

build/extract/vga.spice: build/layout/vga.gds build/netlist/vga.spice layout/flatten.py layout/extract.tcl \
	alegainsizer/reduce.py $(VENV)/.done
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	rm -rf build/extract && mkdir -p build/extract/c build/extract/rc
	$(PYTHON_EXE) layout/flatten.py build/layout/vga.gds build/extract/vga.flat.gds
	for pass in c rc; do \
		if [ $$pass = rc ]; then \
			sed -n 's/.*Ports "\([^"]*\)" and "\([^"]*\)" are electrically shorted.*/\1 \2/p' \
				build/extract/c/magic.log > build/extract/shorted.txt; \
		fi; \
		(cd build/extract/$$pass && EXTRACT_PASS=$$pass EXTRACT_IGNORE="$$(cat ../shorted.txt 2>/dev/null)" \
			magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl < /dev/null > magic.log 2>&1) \
			|| { tail -20 build/extract/$$pass/magic.log; exit 1; }; \
		grep -q "^extract: pass $$pass finished" build/extract/$$pass/magic.log || { tail -20 build/extract/$$pass/magic.log; exit 1; }; \
	done
	$(VENV)/bin/alegainsizer reduce --rc build/extract/rc/vga.rc.spice --c build/extract/c/vga.c.spice \
		--pieces build/extract/rc/vga.res.ext --schematic build/netlist/vga.spice --shorted build/extract/shorted.txt \
		--out $@

signoff: netlist layout extract $(VENV)/.done
	signoff run signoff/vga.toml

test: venvs netlist
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
