CONFIG  := signoff/ldo.toml
BENCH   ?= cal
CORNER  ?= tt
TEMP    ?=
VIN     ?=
PYTHON  ?= python3

SAMPLES ?= 0

corner_name = $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))
at_args = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vdd=$(VIN))

# the nominal run alone unless SAMPLES=N asks for mismatch
sample_args = --samples $(SAMPLES)

.PHONY: all sim cal test check rtl logic-cosim layout drc lvs pex model-check logic pnr clean

all: rtl

sim: rtl layout
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCH) --corner $(corner_name) $(at_args) $(sample_args) | tee build/sim.$(BENCH).log
	@$(PYTHON) scripts/tag_figures.py build/sim.$(BENCH).log

cal: rtl layout
	@mkdir -p build
	signoff sim $(CONFIG) cal --corner $(corner_name) $(at_args) $(sample_args) | tee build/sim.cal.log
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

# model bench at one corner, its figures tagged model, schematic or extracted
MODEL_CHECK_OUT := build/signoff/model-check

model-check: rtl layout
	@mkdir -p build
	@rm -f build/sim.model.log
	signoff sim $(CONFIG) model --corner $(corner_name) $(at_args) -j 2 --out $(MODEL_CHECK_OUT) \
		> build/sim.model.log 2>&1; status=$$?; cat build/sim.model.log; exit $$status
	@$(PYTHON) scripts/tag_figures.py build/sim.model.log

# a model testbench with ldo_cal, compiled as the rtl target compiles ldo_cal
MODEL_TB    ?= ldo_model_cal_tb
MODEL_IMAGE ?= build/model/$(MODEL_TB).vvp

.PHONY: model-image model-sweep

model-image:
	@mkdir -p $(dir $(MODEL_IMAGE))
	$(IVERILOG) -s $(MODEL_TB) -o $(MODEL_IMAGE) model/$(MODEL_TB).sv model/ldo_model.sv rtl/ldo_cal.sv $(CELL_MODELS)

# the model over its fits at tt, slow and fast, outside CI
model-sweep: rtl layout
	$(PYTHON) scripts/model_sweep.py --out build/model_sweep --doc doc/model_sweep.md

# calibration bench and reset test in Icarus; old logs are removed first, so that a failed
# step leaves no count to read
LOGIC_OUT ?= build/logic
LOGIC_SOURCES = rtl/ldo_cal.sv $(CELL_MODELS)

logic:
	@mkdir -p $(LOGIC_OUT)
	@rm -f $(LOGIC_OUT)/ldo_cal_tb.log $(LOGIC_OUT)/ldo_cal_reset_tb.log
	@$(PYTHON) scripts/logic_ladder.py > $(LOGIC_OUT)/ladder.params
	@$(IVERILOG) -s ldo_cal_tb -o $(LOGIC_OUT)/ldo_cal_tb.vvp benches/ldo_cal_tb.sv model/ldo_model.sv $(LOGIC_SOURCES)
	@$(IVERILOG) -s ldo_cal_reset_tb -o $(LOGIC_OUT)/ldo_cal_reset_tb.vvp benches/ldo_cal_reset_tb.sv $(LOGIC_SOURCES)
	@vvp -n $(LOGIC_OUT)/ldo_cal_tb.vvp +ldo_params=$(LOGIC_OUT)/ladder.params > $(LOGIC_OUT)/ldo_cal_tb.log
	@vvp -n $(LOGIC_OUT)/ldo_cal_reset_tb.vvp > $(LOGIC_OUT)/ldo_cal_reset_tb.log
	@$(PYTHON) scripts/logic_counts.py $(LOGIC_OUT)/ldo_cal_tb.log failures
	@$(PYTHON) scripts/logic_counts.py $(LOGIC_OUT)/ldo_cal_reset_tb.log unknown_outputs unknown_outputs_reset_from_start

pnr:
	bash scripts/pnr.sh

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

# datasheet curves, outside CI; plots need Debian's python3-matplotlib
PLOT_RUNS   := build/plots
PLOT_CEXTRA := 0,10p,22p,47p,100p,150p,220p,470p,1n

# the stab sweep exits 1 on a missed row, which the larger capacitances give by design;
# any other status stops, and plots.py refuses a sweep with a run or a figure missing

.PHONY: plots

plots: rtl layout
	rm -rf $(PLOT_RUNS)
	signoff sim $(CONFIG) cal loadstep loadfull linesens --samples 0 -j $(JOBS) --out $(PLOT_RUNS)/transient
	signoff sim $(CONFIG) linestep --samples 0 --at iload=1e-6 -j $(JOBS) --out $(PLOT_RUNS)/linestep
	signoff sim $(CONFIG) stab --samples 0 --at iload=1e-6,1e-5,1e-4 --at cextra=$(PLOT_CEXTRA) -j $(JOBS) \
		--out $(PLOT_RUNS)/stab > $(PLOT_RUNS)/stab.log; status=$$?; \
		if [ $$status -gt 1 ]; then cat $(PLOT_RUNS)/stab.log; exit $$status; fi
	signoff sim $(CONFIG) model -j $(JOBS) --out $(PLOT_RUNS)/model
	/usr/bin/python3 scripts/plots.py --runs $(PLOT_RUNS)/transient --linestep $(PLOT_RUNS)/linestep --stab $(PLOT_RUNS)/stab \
		--cextra $(PLOT_CEXTRA) --model $(PLOT_RUNS)/model --model-levels levels.txt --out doc/plots
