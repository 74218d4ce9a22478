export PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
TEST_PACKAGES := build/python
DESIGN ?= designs/vco_adc.toml
CORNER ?= tt
TEMP ?= 27
RES ?= typ
SOURCES := $(wildcard terraphase/*.py terraphase/*/*.py) $(DESIGN)
CELLS := vco_stage vco_ring vco_buffer vco_control vco_core readout
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: all netlist gds test signoff ring-start core-check control-pole characteristic sizing study readout-crossings clean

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
# Any deck under benches/ at one corner: make bench-core_check CORNER=ss TEMP=-40 RES=wcs VDD=1.08
# VIEW=extracted takes the netlists of the last signoff run in place of the schematic ones.
VIEW ?= schematic
VIEW_NETLISTS = $(if $(filter extracted,$(VIEW)),$(wildcard build/signoff/vco_adc/netlists/*.spice),$(NETLISTS))
RUN = build/benches/$*_$(VIEW)_$(CORNER)_$(TEMP)_$(RES)
bench-%: benches/%.sp $(NETLISTS)
	mkdir -p $(RUN)
	test -n "$(VIEW_NETLISTS)"
	cp $(KIT_NGSPICE)/.spiceinit $(VIEW_NETLISTS) $(RUN)/
	sed -e 's/mos_tt/mos_$(CORNER)/' -e 's/res_typ/res_$(RES)/' -e 's/^.temp 27/.temp $(TEMP)/' -e 's/^.param vdd=1.2/.param vdd=$(VDD)/' $< > $(RUN)/$*.sp
	cd $(RUN) && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	grep -E '^[a-z_()]+ = ' $(RUN)/$*.log | tee $(RUN)/$*.figures

# A signoff deck at a corner that the specification does not lock, on the
# extracted netlists of the last signoff run:
# make corner-tuning PROCESS=ff TEMP=125 RES=bcs VDD=1.08
# NAME renames the run, EDIT holds sed expressions for the deck, and POST
# names the post script (the bench's own by default).
PROCESS ?= tt
VDD ?= 1.2
MODELS := $(KIT_NGSPICE)/models
EDIT ?= -e ''
POST ?= $(filter tuning,$*)
CORNER_RUN = build/benches/$(or $(NAME),$*)_$(PROCESS)_$(TEMP)_$(RES)_$(VDD)
corner-%: benches/%.sp
	test -n "$(wildcard build/signoff/vco_adc/netlists/*.spice)"
	mkdir -p $(CORNER_RUN)
	{ echo "set num_threads=1"; cat $(KIT_NGSPICE)/.spiceinit; } > $(CORNER_RUN)/.spiceinit
	cat build/signoff/vco_adc/netlists/*.spice > $(CORNER_RUN)/cells.spice
	{ echo '* $* at $(PROCESS), $(VDD) V, $(TEMP) C, $(RES) resistors'; \
	  echo '.lib $(MODELS)/cornerMOSlv.lib mos_$(PROCESS)'; \
	  echo '.lib $(MODELS)/cornerRES.lib res_$(RES)'; \
	  echo '.temp $(TEMP)'; echo '.param vdd=$(VDD)'; echo '.include cells.spice'; \
	  tail -n +2 $< | sed $(EDIT); } > $(CORNER_RUN)/run.sp
	cd $(CORNER_RUN) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(if $(POST),python3 -m terraphase.$(POST) $(CORNER_RUN) | tee $(CORNER_RUN)/post.log)

# RING CHARACTERISTIC AND SIZING
# benches/characteristic.sp runs the ring and its buffers from about 3 to 27 uA
# at each process and temperature on the extracted core, 27 C included for the
# trim point. terraphase.sizing then predicts every network, code and input
# range from them.
PAIRS := tt:27 ss:-40 ss:125 ff:-40 ff:125 ss:27 ff:27
characteristic:
	for pair in $(PAIRS); do \
	  $(MAKE) -s corner-characteristic PROCESS=$${pair%%:*} TEMP=$${pair##*:} RES=typ VDD=1.2 & \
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

# READOUT CROSSINGS
# The readout bench at the two supply crossings. The slice holds no resistor,
# so the resistor crossings are its locked corners.
readout-crossings:
	signoff sim signoff/vco_adc.toml readout --corner ff_hot --at vdd=1.08 --out build/signoff/readout_ff_hot_low
	signoff sim signoff/vco_adc.toml readout --corner ss_cold --at vdd=1.32 --out build/signoff/readout_ss_cold_high

ring-start: bench-ring_start
core-check: bench-core_check
control-pole: bench-control_pole

clean:
	rm -rf build
