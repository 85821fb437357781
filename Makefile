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

layout drc lvs pex:
	@echo "make $@: the drawn core is not built yet (listed in signoff/pending)"; exit 1

model-check:
	@echo "make model-check: the real-number model is not built yet (listed in signoff/pending)"; exit 1

logic pnr:
	@echo "make $@: the logic bench, reset test and flow are not built yet (listed in signoff/pending)"; exit 1

rtl: build/rtl/ldo_cal.vvp

build/rtl/ldo_cal.vvp: rtl/ldo_cal.sv rtl/ldo_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ldo_cal_cosim -o $@ $^

# plain ngspice run of ldo_logic, outside signoff
logic-cosim: build/rtl/ldo_cal.vvp
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/rtl/logic_cosim.inc
	@echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' >> build/rtl/logic_cosim.inc
	@sed 's|\$$ROOT|$(CURDIR)|g' spice/ldo_logic.spice >> build/rtl/logic_cosim.inc
	ngspice -b tests/cases/logic_cosim.sp | tee build/rtl/logic_cosim.log | grep ' = '

clean:
	rm -rf build
