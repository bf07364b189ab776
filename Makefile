LEAVES := bias_gen bgr_core bgr_opamp bgr_startup tswitch hold_cap vbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
COSIM := build/cosim/canvell_seq_cosim.so
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard $(LEAVES:%=layout/%.tcl)))
CORE_LEAVES := bgr_core bgr_opamp bgr_startup tswitch hold_cap
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim layout typ corners crossings test pytest signoff core model logic datasheet clean

all: netlists cosim layout

netlists: $(NETLISTS)

cosim: $(COSIM)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../build/netlist $*.sch > /dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

$(COSIM): rtl/canvell_seq.sv rtl/canvell_seq_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh build/cosim

# LEAF LAYOUTS AND THE CORE
# Magic goes on after a script error and exits 0, so the written files are the test
layout: $(LAYOUTS) build/layout/canvell_core.gds

build/layout/canvell_core.gds: $(CORE_LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ -a -s build/layout/$*.mag || { echo "magic wrote no layout for $*, see build/layout/$*.log" >&2; exit 1; }

# MACRO AT THE TYPICAL CORNER
typ: all
	signoff sim signoff/canvell.toml macro --corner tt

# EVERY BENCH OVER THE CORNERS AND THE MISMATCH SAMPLES
corners: all
	signoff run signoff/canvell.toml --only spec

# SHORTEST BENCHES AT THE CROSSINGS, ONCE BEFORE THE CORNERS ARE CLOSED (NOT IN CI)
crossings: all
	python3 scripts/crossings.py

# WHAT CI RUNS
test: all pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# DRAWN CORE: DRC, LVS, EXTRACTION AND ITS ROW, THEN THE MACRO'S BENCHES ON THE EXTRACTION
core: layout netlists
	signoff run signoff/canvell_core.toml
	signoff run signoff/canvell.toml --only spec
	$(PYTHON_EXE) scripts/layout_png.py build/layout/canvell_core.gds doc/canvell_core.png

# MODEL FIT AT EACH CORNER, THEN THE LONG HOLD RECORDS AND SEEDED WAKE-UPS (NOT IN CI)
model: all
	python3 scripts/model_records.py

# DATASHEET AND THE README'S RESULTS FROM THE LAST SIGN-OFF RUN AND THE MODEL'S RECORDS
datasheet:
	python3 scripts/datasheet.py

# SEQUENCER: THE ICARUS TESTS, THEN THE FLOW AS ITS BENCH RUNS IT
logic: cosim
	python3 -m pytest -q tests/test_logic.py
	python3 -m measure.flow

clean:
	rm -rf build
