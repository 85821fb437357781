CONFIG  := signoff/ldo.toml
BENCH   ?= cal
CORNER  ?= tt
TEMP    ?=
VIN     ?=
PYTHON  ?= python3

corner_name = $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))
at_args = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vdd=$(VIN))

.PHONY: all sim cal test check rtl logic-cosim layout drc lvs pex model-check logic pnr clean

all: rtl

sim: rtl
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCH) --corner $(corner_name) $(at_args) | tee build/sim.$(BENCH).log
	@$(PYTHON) scripts/tag_figures.py build/sim.$(BENCH).log

cal: rtl
	@mkdir -p build
	signoff sim $(CONFIG) cal --corner $(corner_name) $(at_args) | tee build/sim.cal.log
	@$(PYTHON) scripts/tag_figures.py build/sim.cal.log

check:
	$(PYTHON) -m pytest -q tests

test:
	bash .ci/run

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ldo_core.gds

# magic goes on after a failed script, so the gds is removed first and must exist after
build/layout/ldo_core.gds: layout/ldo_core.tcl
	@rm -f $@
	$(MAGIC) layout/ldo_core.tcl < /dev/null
	@test -s $@

drc: layout
	$(MAGIC) layout/drc.tcl < /dev/null | tee build/layout/drc.log | grep '^drc\|errors:'
	@grep -q '^ldo_core drc errors: 0$$' build/layout/drc.log

lvs: layout
	@rm -f build/layout/ldo_core_lvs.spice build/layout/lvs.log
	$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log
	cd build/layout && netgen -batch lvs "ldo_core_lvs.spice ldo_core" \
		"../../spice/ldo_core.spice ldo_core" ../../layout/lvs_setup.tcl lvs.report > lvs.log
	@grep -A1 '^Final result' build/layout/lvs.log
	@grep -q '^Circuits match uniquely\.$$' build/layout/lvs.log
	@! grep -qi 'property error' build/layout/lvs.log

pex: layout
	@rm -f build/layout/ldo_core_pex.spice
	LDO_PEX=1 $(MAGIC) layout/extract.tcl < /dev/null > build/layout/pex.log
	@test -s build/layout/ldo_core_pex.spice

.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ldo_core.gds doc/ldo_core_layout.png

model-check:
	@echo "make model-check: the real-number model is not built yet (listed in signoff/pending)"; exit 1

logic:
	@echo "make logic: the logic bench and reset test are not built yet (listed in signoff/pending)"; exit 1

pnr:
	@echo "make pnr: the flow is not built yet (listed in signoff/pending)"; exit 1

rtl: build/rtl/ldo_cal.vvp

# the kit's functional models give the clock gate cell its behaviour in Icarus
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS  := $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
IVERILOG     := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

build/rtl/ldo_cal.vvp: rtl/ldo_cal.sv rtl/ldo_cal_cosim.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s ldo_cal_cosim -o $@ $^ $(CELL_MODELS)

# plain ngspice run of ldo_logic, outside signoff
logic-cosim: build/rtl/ldo_cal.vvp
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/rtl/logic_cosim.inc
	@echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' >> build/rtl/logic_cosim.inc
	@sed 's|\$$ROOT|$(CURDIR)|g' spice/ldo_logic.spice >> build/rtl/logic_cosim.inc
	ngspice -b tests/cases/logic_cosim.sp | tee build/rtl/logic_cosim.log | grep ' = '

clean:
	rm -rf build

# crossings of the specification's ranges, run once outside CI
CROSSINGS_CONFIG   := crossings/crossings.toml
CROSSINGS_OUT      := build/signoff/crossings
CROSSINGS_BENCHES  := linesens startup stab loadstep cmpos cal
JOBS               ?= 2

.PHONY: crossings

# the exit status of signoff sim is not checked, because the table shows each failed run.
# old results are removed first, so that a run that never starts leaves no stale table.
crossings: rtl
	@mkdir -p build/crossings
	rm -rf $(CROSSINGS_OUT)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j $(JOBS) --out $(CROSSINGS_OUT) 2>&1 | tee build/crossings/sim.log
	$(PYTHON) scripts/crossings_table.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT)/spec \
		--sim-log build/crossings/sim.log --out doc/crossings.md
