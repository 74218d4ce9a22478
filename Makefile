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

.PHONY: all netlist gds test signoff ring-start core-check control-pole characteristic sizing study clean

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

# A signoff deck at a corner that the specification does not lock, on the
# extracted netlists of the last signoff run:
# make corner-tuning PROCESS=ff TEMP=125 RES=bcs VDD=1.08
PROCESS ?= tt
VDD ?= 1.2
MODELS := $(KIT_NGSPICE)/models
POSTS := tuning
CORNER_RUN = build/benches/$*_$(PROCESS)_$(TEMP)_$(RES)_$(VDD)
corner-%: benches/%.sp
	test -n "$(wildcard build/signoff/vco_adc/netlists/*.spice)"
	mkdir -p $(CORNER_RUN)
	{ echo "set num_threads=1"; cat $(KIT_NGSPICE)/.spiceinit; } > $(CORNER_RUN)/.spiceinit
	cat build/signoff/vco_adc/netlists/*.spice > $(CORNER_RUN)/cells.spice
	{ echo '* $* at $(PROCESS), $(VDD) V, $(TEMP) C, $(RES) resistors'; \
	  echo '.lib $(MODELS)/cornerMOSlv.lib mos_$(PROCESS)'; \
	  echo '.lib $(MODELS)/cornerRES.lib res_$(RES)'; \
	  echo '.temp $(TEMP)'; echo '.param vdd=$(VDD)'; echo '.include cells.spice'; \
	  tail -n +2 $<; } > $(CORNER_RUN)/run.sp
	cd $(CORNER_RUN) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(if $(filter $*,$(POSTS)),python3 -m terraphase.$* $(CORNER_RUN) | tee $(CORNER_RUN)/post.log)

# RING CHARACTERISTIC AND SIZING
# The tuning deck with a wide input, so that the ring and its buffers run from
# about 3 to 27 uA, at each process and temperature, on the extracted core.
# terraphase.sizing then predicts every network and input range from them.
PAIRS := tt:27 ss:-40 ss:125 ff:-40 ff:125
WIDE := -e 's/^.param vlow=.*/.param vlow=-0.15 vhigh=1.05/' -e 's/flo=[^ ]* fhi=[^ ]* cycles=[^ ]*/flo=4e6 fhi=30e6 cycles=4/'
characteristic: benches/tuning.sp
	test -n "$(wildcard build/signoff/vco_adc/netlists/*.spice)"
	for pair in $(PAIRS); do \
	  process=$${pair%%:*}; temp=$${pair##*:}; run=build/benches/characteristic_$${process}_$${temp}; \
	  mkdir -p $$run; \
	  { echo "set num_threads=1"; cat $(KIT_NGSPICE)/.spiceinit; } > $$run/.spiceinit; \
	  cat build/signoff/vco_adc/netlists/*.spice > $$run/cells.spice; \
	  { echo "* ring characteristic at $$process, $$temp C"; \
	    echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$process"; echo ".lib $(MODELS)/cornerRES.lib res_typ"; \
	    echo ".temp $$temp"; echo ".param vdd=1.2"; echo ".include cells.spice"; \
	    tail -n +2 $< | sed $(WIDE); } > $$run/run.sp; \
	  ( cd $$run && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 ) & \
	done; wait

sizing:
	python3 -m terraphase.sizing build/benches --design $(DESIGN)

# PHASE-DOMAIN STUDY
# Model SNDR by number of phases and sine amplitude on the tuning curves of the
# last signoff run; writes doc/model_sndr.png. matplotlib goes into a folder of
# its own, like pytest.
PLOT_PACKAGES := build/plot
$(PLOT_PACKAGES)/matplotlib:
	python3 -m pip install --quiet --disable-pip-version-check --target $(PLOT_PACKAGES) matplotlib

study: $(PLOT_PACKAGES)/matplotlib
	PYTHONPATH=$(PLOT_PACKAGES) python3 -m terraphase.study build/signoff/vco_adc/spec/tuning --design $(DESIGN) --plot doc/model_sndr.png

core-check: bench-core_check
control-pole: bench-control_pole

clean:
	rm -rf build
