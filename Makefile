export PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
TEST_PACKAGES := build/python
DESIGN ?= designs/vco_adc.toml
CORNER ?= tt
TEMP ?= 27
RES ?= typ
SOURCES := $(wildcard terraphase/*.py terraphase/*/*.py) $(DESIGN)
CELLS := vco_stage vco_ring vco_buffer vco_control vco_core
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: all netlist gds test signoff ring-start core-check control-pole clean

all: netlist gds

netlist: $(NETLISTS)
gds: $(LAYOUTS)

$(NETLISTS) &: $(SOURCES)
	$(PYTHON) -m terraphase $(DESIGN) --netlist build/netlist

$(LAYOUTS) &: $(SOURCES)
	$(PYTHON) -m terraphase $(DESIGN) --gds build/gds

# pytest goes into a folder of its own, so that the interpreter keeps its klayout module.
$(TEST_PACKAGES)/pytest:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --target $(TEST_PACKAGES) pytest

test: $(TEST_PACKAGES)/pytest
	PYTHONPATH=$(TEST_PACKAGES) $(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/vco_adc.toml

# HAND-RUN DECKS
# One folder per corner; ngspice reads the kit's .spiceinit from the run folder.
ring-start: build/netlist/vco_ring.spice
	mkdir -p build/benches/ring_start_$(CORNER)_$(TEMP)
	cp $(KIT_NGSPICE)/.spiceinit build/netlist/vco_ring.spice build/benches/ring_start_$(CORNER)_$(TEMP)/
	sed -e 's/mos_tt/mos_$(CORNER)/' -e 's/^.temp 27/.temp $(TEMP)/' benches/ring_start.sp > build/benches/ring_start_$(CORNER)_$(TEMP)/ring_start.sp
	cd build/benches/ring_start_$(CORNER)_$(TEMP) && PDK=ihp-sg13g2 ngspice -b ring_start.sp > ring_start.log 2>&1
	grep -E '^(late|ring|bare) ' build/benches/ring_start_$(CORNER)_$(TEMP)/ring_start.log

# Any deck under benches/ at one corner: make bench-core_check CORNER=ss TEMP=-40 RES=wcs
# VIEW=extracted takes the netlists of the last signoff run in place of the schematic ones.
VIEW ?= schematic
VIEW_NETLISTS = $(if $(filter extracted,$(VIEW)),$(wildcard build/signoff/vco_adc/netlists/*.spice),$(NETLISTS))
RUN = build/benches/$*_$(VIEW)_$(CORNER)_$(TEMP)_$(RES)
bench-%: benches/%.sp $(NETLISTS)
	mkdir -p $(RUN)
	test -n "$(VIEW_NETLISTS)"
	cp $(KIT_NGSPICE)/.spiceinit $(VIEW_NETLISTS) $(RUN)/
	sed -e 's/mos_tt/mos_$(CORNER)/' -e 's/res_typ/res_$(RES)/' -e 's/^.temp 27/.temp $(TEMP)/' $< > $(RUN)/$*.sp
	cd $(RUN) && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	grep -E '^[a-z_()]+ = ' $(RUN)/$*.log | tee $(RUN)/$*.figures

core-check: bench-core_check
control-pole: bench-control_pole

clean:
	rm -rf build
