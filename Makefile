export PDK_ROOT ?= /opt/pdk
space := $(subst ,, )
PYTHON ?= $(or $(PYTHON_EXE),python3)
TEST_PACKAGES := build/python
DESIGN ?= designs/vco_adc.toml
CORNER ?= tt
TEMP ?= 27
RES ?= typ
SOURCES := $(wildcard terraphase/*.py terraphase/*/*.py) $(DESIGN)
CELLS := vco_stage vco_ring vco_buffer vco_control vco_core readout vco_half vco_adc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: all netlist gds test signoff tuning-crossings floor floor-samples mismatch start-picture slips sndr sndr-picture ring-start core-check control-pole characteristic sizing study readout-crossings current-crossings clock-skew overrange trap-samples drift segments picture clean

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
# CODE holds another trim code in a deck that takes one.
# VIEW=extracted takes the netlists of the last signoff run in place of the schematic ones.
VIEW ?= schematic
VIEW_NETLISTS = $(if $(filter extracted,$(VIEW)),$(wildcard build/signoff/vco_adc/netlists/*.spice),$(NETLISTS))
RUN = build/benches/$*_$(VIEW)_$(CORNER)_$(TEMP)_$(RES)$(if $(CODE),_$(CODE))
bench-%: benches/%.sp $(NETLISTS)
	mkdir -p $(RUN)
	test -n "$(VIEW_NETLISTS)"
	cp $(KIT_NGSPICE)/.spiceinit $(VIEW_NETLISTS) $(RUN)/
	sed -e 's/mos_tt/mos_$(CORNER)/' -e 's/res_typ/res_$(RES)/' -e 's/^.temp 27/.temp $(TEMP)/' -e 's/^.param vdd=1.2/.param vdd=$(VDD)/' \
	  $(if $(CODE),-e 's/^.param code=[0-9]*/.param code=$(CODE)/') $< > $(RUN)/$*.sp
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
POST ?= $(filter tuning current trap,$*)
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

# START-UP FLOOR
# The tuning deck at the cold corners and at the crossing of ss transistors,
# -40 C and bcs resistors, with the lowest input moved down to place fmin near
# 11 to 15 MHz, on the extracted netlists of the last signoff run. The search
# stays at the design's mid-scale input, so that each run holds the design's
# code, and the start allowance grows so that the first plateau still holds
# its periods.
FLOOR_RUNS := ss:-40:wcs:1.08:0.687 ss:-40:wcs:1.08:0.697 ss:-40:wcs:1.08:0.711 ss:-40:wcs:1.08:0.724 ss:-40:wcs:1.08:0.737 ss:-40:wcs:1.08:0.750 \
  ff:-40:bcs:1.32:0.714 ff:-40:bcs:1.32:0.729 ff:-40:bcs:1.32:0.743 ff:-40:bcs:1.32:0.757 ff:-40:bcs:1.32:0.771 ff:-40:bcs:1.32:0.785 \
  ss:-40:bcs:1.08:0.703 ss:-40:bcs:1.08:0.716 ss:-40:bcs:1.08:0.729 ss:-40:bcs:1.08:0.742 ss:-40:bcs:1.08:0.755
FLOOR_EDIT = -e 's/^.param vlow=\([0-9.]*\) vhigh=\([0-9.]*\)/.param vlow=LOW vhigh=\2 vmid={(\1+\2)\/2}/' \
  -e 's/base={vlow+search\*(vhigh-vlow)\/2}/base={search*vmid+(1-search)*vlow}/' \
  -e 's/flo=13e6/flo=9e6/' -e 's/startup=300n/startup=600n/'
floor:
	for run in $(FLOOR_RUNS); do \
	  set -- $$(echo $$run | tr ':' ' '); \
	  $(MAKE) -s corner-tuning NAME=floor_$$5 PROCESS=$$1 TEMP=$$2 RES=$$3 VDD=$$4 EDIT="$(subst LOW,$$5,$(FLOOR_EDIT))" & \
	done; wait

# The five mismatch samples at ss_cold, each with its own code, through
# signoff with a copy of the configuration that points at the edited deck.
FLOOR_SAMPLE_INPUT := 0.697
floor-samples:
	mkdir -p build/floor
	sed $(subst LOW,$(FLOOR_SAMPLE_INPUT),$(FLOOR_EDIT)) benches/tuning.sp > build/floor/tuning.sp
	sed -e 's|deck = "benches/tuning.sp"|deck = "build/floor/tuning.sp"|' signoff/vco_adc.toml > build/floor/vco_adc.toml
	signoff sim build/floor/vco_adc.toml tuning --corner ss_cold --samples 5 --out build/signoff/floor_samples

# TUNING ON MORE SAMPLES
# The tuning bench at tt on SAMPLES mismatch samples, outside CI. signoff's
# draw keeps the seeds, so the first five are the samples of the sign-off run.
SAMPLES := 20
mismatch: all
	signoff sim signoff/vco_adc.toml tuning --corner tt --samples $(SAMPLES) --out build/signoff/mismatch_$(SAMPLES)

# R1 SLIPS
# The tuning bench at the five corners on copies of the design with R1 at a
# slipped segment count, each rebuilt and extracted in a folder of its own:
# a dropped digit of 15 (1 and 5) or of the earlier 13 (1 and 3), a digit too
# many (150 and 130), and the 11 of an earlier try.
SLIPS := 1 3 5 11 130 150
SLIP_VIEWS = build/views/r1_$$count
slips:
	for count in $(SLIPS); do \
	  mkdir -p $(SLIP_VIEWS) && cp -R $(filter-out build .git,$(wildcard * .[!.]*)) $(SLIP_VIEWS)/ && \
	  sed -i '/^\[control.r1\]/{n;s/^segments = .*/segments = '$$count'/}' $(SLIP_VIEWS)/designs/vco_adc.toml && \
	  $(MAKE) -s -C $(SLIP_VIEWS) all > /dev/null && \
	  (cd $(SLIP_VIEWS) && signoff run signoff/vco_adc.toml --only drc,lvs,pex > /dev/null; \
	   signoff sim signoff/vco_adc.toml tuning --out build/signoff/slip > slip.log 2>&1) & \
	done; wait
	for count in $(SLIPS); do echo "R1 $$count"; grep -E '^(tuning|row tuning_error)' $(SLIP_VIEWS)/slip.log; done

# SNDR OUTSIDE THE SIGN-OFF
# The sndr command at one corner on the extracted half of the last signoff run,
# with a named setting of terraphase.sndr, and with CODE held in place of the
# trim search when given: make sndr SETTING=reference CODE=45
# RECORD=8192 runs the full form.
SETTING ?= bench
RECORD ?= 1024
SNDR_RUN = build/benches/sndr_$(SETTING)$(if $(CODE),_$(CODE))_$(RECORD)_$(PROCESS)_$(TEMP)_$(RES)_$(VDD)
sndr:
	test -f build/signoff/vco_adc/netlists/vco_half.spice
	mkdir -p $(SNDR_RUN)
	{ echo "set num_threads=1"; echo "set norefvalue"; cat $(KIT_NGSPICE)/.spiceinit; } > $(SNDR_RUN)/.spiceinit
	cp build/signoff/vco_adc/netlists/vco_half.spice $(SNDR_RUN)/cells.spice
	{ echo '.lib $(MODELS)/cornerMOSlv.lib mos_$(PROCESS)'; \
	  echo '.lib $(MODELS)/cornerRES.lib res_$(RES)'; \
	  echo '.temp $(TEMP)'; echo '.param vdd=$(VDD)'; } > $(SNDR_RUN)/header.spice
	SPICE_USERINIT_DIR=$(abspath $(SNDR_RUN)) PDK=ihp-sg13g2 \
	  SIGNOFF_HEADER=$(abspath $(SNDR_RUN))/header.spice SIGNOFF_NETLIST=$(abspath $(SNDR_RUN))/cells.spice \
	  python3 -m terraphase.sndr run $(SNDR_RUN) --design $(DESIGN) --setting $(SETTING) --record $(RECORD) $(if $(CODE),--code $(CODE)) \
	  | tee $(SNDR_RUN)/figures

# RING CHARACTERISTIC AND SIZING
# benches/characteristic.sp runs the ring and its buffers from about 3 to 27 uA
# at each process and temperature on the extracted core, 27 C included for the
# trim point. terraphase.sizing then predicts every network, code and input
# range from them.
PAIRS := tt:27 ss:-40 ss:125 ff:-40 ff:125 ss:27 ff:27 tt:-40 tt:125
characteristic:
	for pair in $(PAIRS); do \
	  $(MAKE) -s corner-characteristic PROCESS=$${pair%%:*} TEMP=$${pair##*:} RES=typ VDD=1.2 & \
	done; wait

# SEGMENT RESISTANCE
# benches/segments.sp at each resistor corner and temperature: one unit
# segment per length, the table SEGMENT_LENGTHS of terraphase.sizing.
segments:
	for res in typ wcs bcs; do for temp in -40 27 125; do \
	  $(MAKE) -s bench-segments CORNER=tt TEMP=$$temp RES=$$res > /dev/null & \
	done; done; wait
	grep -H '^ohm_' build/benches/segments_schematic_tt_*/segments.log

# DRIFT OVER TEMPERATURE
# benches/core_check.sp on the extracted netlists of the last signoff run at
# -40, 27 and 125 C for each process at its corner supply and resistors, with
# the code that the tuning bench held there, beside the characteristic runs.
# terraphase.drift splits each centre's drift into the ring's own at the 27 C
# vctl and the part that the change of vctl gives.
DRIFT_PROCESSES := tt:typ:1.2:50 ss:wcs:1.08:31 ff:bcs:1.32:59
drift: characteristic
	for run in $(DRIFT_PROCESSES); do \
	  set -- $$(echo $$run | tr ':' ' '); \
	  for temp in -40 27 125; do \
	    $(MAKE) -s bench-core_check VIEW=extracted CORNER=$$1 TEMP=$$temp RES=$$2 VDD=$$3 CODE=$$4 > /dev/null & \
	  done; \
	done; wait
	python3 -m terraphase.drift build/benches --design $(DESIGN) $(foreach run,$(DRIFT_PROCESSES),--code $(word 1,$(subst :, ,$(run)))=$(word 4,$(subst :, ,$(run)))) | tee build/benches/drift.log

# Start-up floors as CORNER=MHZ, for instance FLOORS="ss_cold=12.5 ff_cold=12.5".
# SIZING holds more options of the study, for instance SIZING="--target-max 27.5 --odd 0.1"
# or a trap ceiling, SIZING="--ceiling ss_hot=38.4".
FLOORS ?=
SIZING ?=
sizing:
	python3 -m terraphase.sizing build/benches --design $(DESIGN) $(addprefix --floor ,$(FLOORS)) $(SIZING) | tee build/benches/sizing$(subst $(space),,$(subst -,_,$(SIZING))).log

# PHASE-DOMAIN STUDY
# Model SNDR by number of phases and sine amplitude on the tuning curves of the
# last signoff run; writes doc/model_sndr.png. matplotlib goes into a folder of
# its own, like pytest.
PLOT_PACKAGES := build/plot
$(PLOT_PACKAGES)/matplotlib:
	python3 -m pip install --quiet --disable-pip-version-check --target $(PLOT_PACKAGES) matplotlib

study: $(PLOT_PACKAGES)/matplotlib
	PYTHONPATH=$(PLOT_PACKAGES) python3 -m terraphase.study build/signoff/vco_adc/spec/tuning --design $(DESIGN) --plot doc/model_sndr.png

# PHASE SPACING AND START NODES
# One extracted core at a corner, on the netlists of the last signoff run or of
# CORE_NETLISTS, with CODE and VIN in place of the decks' 45 and 0.88 V when
# given. A core from before the stall node's sense devices has no stall node: NO_STALL=1.
# make core-phase_spacing CODE=45 VIN=0.88
# make core-start_nodes PROCESS=ss TEMP=-40 RES=wcs VDD=1.08 CODE=17 VIN=0.70
# STOPPED=1 starts from the stopped pattern, LATE=100n brings the input after
# the supply, and DIP="dip_from=500n dip_back=600n dip_to=0" drops it for a while; AFTER
# gives the ns from which the escape counts.
CORE_NETLISTS ?= build/signoff/vco_adc/netlists
CORE_EDIT = $(if $(CODE),-e 's/^.param code=[0-9]*/.param code=$(CODE)/') \
  $(if $(STOPPED),-e 's/^.param stopped=0/.param stopped=1/') \
  $(if $(LATE),-e 's/^.param late=0/.param late=$(LATE)/') \
  $(if $(DIP),-e 's/dip_from=10u dip_back=11u dip_to=0/$(DIP)/') \
  $(if $(VIN),-e 's/^.param vin=[0-9.]*/.param vin=$(VIN)/') \
  $(if $(NO_STALL),-e 's/^.param stall_node=1/.param stall_node=0/')
CORE_RUN = build/benches/$(or $(NAME),$*)_$(PROCESS)_$(TEMP)_$(RES)_$(VDD)$(if $(CODE),_$(CODE))$(if $(VIN),_$(VIN))$(if $(STOPPED),_stopped)$(if $(LATE),_late)$(if $(DIP),_dip)
core-%: benches/%.sp
	test -n "$(wildcard $(CORE_NETLISTS)/*.spice)"
	mkdir -p $(CORE_RUN)
	{ echo "set num_threads=1"; cat $(KIT_NGSPICE)/.spiceinit; } > $(CORE_RUN)/.spiceinit
	cat $(CORE_NETLISTS)/*.spice > $(CORE_RUN)/cells.spice
	{ echo '* $* at $(PROCESS), $(VDD) V, $(TEMP) C, $(RES) resistors'; \
	  echo '.lib $(MODELS)/cornerMOSlv.lib mos_$(PROCESS)'; \
	  echo '.lib $(MODELS)/cornerRES.lib res_$(RES)'; \
	  echo '.temp $(TEMP)'; echo '.param vdd=$(VDD)'; echo '.include cells.spice'; \
	  tail -n +2 $< | sed -e '' $(CORE_EDIT); } > $(CORE_RUN)/run.sp
	cd $(CORE_RUN) && PDK=ihp-sg13g2 env time -f '%U %S %e' -o run.time ngspice -b run.sp > run.log 2>&1
	$(if $(filter phase_spacing,$*),python3 -m terraphase.spacing $(CORE_RUN),python3 -m terraphase.escape figures $(CORE_RUN) $(if $(NO_STALL),--no-stall) $(if $(AFTER),--after $(AFTER)) $(if $(STOPPED)$(DIP),--kick-optional)) | tee $(CORE_RUN)/post.log

# The ring's escape from its symmetric point, two start-node runs side by side:
# make start-picture BEFORE=run AFTER=run PICTURE=doc/startup.png
BEFORE_LABEL ?= before
AFTER_LABEL ?= after
start-picture: $(PLOT_PACKAGES)/matplotlib
	PYTHONPATH=$(PLOT_PACKAGES) python3 -m terraphase.escape plot $(BEFORE) $(AFTER) --label "$(BEFORE_LABEL)" --label "$(AFTER_LABEL)" --picture $(PICTURE)

# SNDR SPECTRUM
# The spectrum at tt in the sndr note, from the last signoff run.
sndr-picture: $(PLOT_PACKAGES)/matplotlib
	PYTHONPATH=$(PLOT_PACKAGES) python3 -m terraphase.sndr plot build/signoff/vco_adc/spec/sndr/tt --picture doc/sndr_spectrum.png

# READOUT CROSSINGS
# The readout bench at the two supply crossings. The slice holds no resistor,
# so the resistor crossings are its locked corners.
readout-crossings:
	signoff sim signoff/vco_adc.toml readout --corner ff_hot --at vdd=1.08 --out build/signoff/readout_ff_hot_low
	signoff sim signoff/vco_adc.toml readout --corner ss_cold --at vdd=1.32 --out build/signoff/readout_ss_cold_high

# TRAP AND OVERRANGE
# benches/trap.sp on the extracted netlists of the last signoff run, from the
# top of the full scale up to the supply: the running ring's frequency, both
# starts from the stopped pattern at every step, and the input at which a
# stuck ring starts again. Five corners with their codes, then tt, ss and ff
# at 125 C with each supply and the hot crossings of the resistors.
OVERRANGE_RUNS := tt:27:typ:1.2:50 ss:-40:wcs:1.08:31 ss:125:wcs:1.08:31 ff:-40:bcs:1.32:59 ff:125:bcs:1.32:59 \
  tt:125:typ:1.08:50 tt:125:typ:1.32:50 ss:125:wcs:1.32:31 ff:125:bcs:1.08:59 ss:125:bcs:1.08:37 ff:125:wcs:1.32:57
overrange:
	for run in $(OVERRANGE_RUNS); do \
	  set -- $$(echo $$run | tr ':' ' '); \
	  $(MAKE) -s corner-trap NAME=trap_$$5 PROCESS=$$1 TEMP=$$2 RES=$$3 VDD=$$4 EDIT="-e s/^.param.code=[0-9]*/.param\ code=$$5/" POST=trap & \
	done; wait

# The same deck on the five mismatch samples at ss_hot with the supply at
# 1.32 V, where the trap lies inside the supply, through signoff with a copy
# of the configuration that adds the deck as a bench. Every sample holds the
# ss code of the parameter set's corner runs.
TRAP_SAMPLES_CODE := 31
trap-samples:
	mkdir -p build/trap
	sed -e 's/^.param code=[0-9]*/.param code=$(TRAP_SAMPLES_CODE)/' benches/trap.sp > build/trap/trap.sp
	{ cat signoff/vco_adc.toml; printf '\n[[bench]]\nname = "trap"\ndeck = "build/trap/trap.sp"\npost = "python3 -m terraphase.trap"\nmay_fail = ["periods"]\n'; } > build/trap/vco_adc.toml
	signoff sim build/trap/vco_adc.toml trap --corner ss_hot --at vdd=1.32 --samples 5 --out build/signoff/trap_samples

# TUNING AT THE CROSSINGS
# The tuning bench at the six crossings of the tuning note, on the extracted
# netlists of the last signoff run, each with its code searched at 1.2 V and
# 27 C with its own process and resistors and held.
TUNING_CROSSINGS := ff:125:bcs:1.08 ss:-40:wcs:1.32 ss:-40:bcs:1.08 ss:125:bcs:1.08 ff:-40:wcs:1.32 ff:125:wcs:1.32
tuning-crossings:
	for crossing in $(TUNING_CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':' ' '); \
	  $(MAKE) -s corner-tuning NAME=crossing PROCESS=$$1 TEMP=$$2 RES=$$3 VDD=$$4 & \
	done; wait

# CURRENT AT THE CROSSINGS
# The current bench at the four crossings of the corners, on the extracted
# netlists of the last signoff run, with the code of the parameter set held.
CURRENT_CROSSINGS := ff:125:bcs:1.08 ss:-40:wcs:1.32 ss:-40:bcs:1.08 ff:125:wcs:1.32
current-crossings:
	for crossing in $(CURRENT_CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':' ' '); \
	  $(MAKE) -s corner-current NAME=current_crossing PROCESS=$$1 TEMP=$$2 RES=$$3 VDD=$$4 & \
	done; wait

# CLOCK SKEW
# The half extracted with wire resistance in a copy of the sources, and the
# skew of the sampler clocks across its readout row at the readout's slowest
# and fastest corner, run in that copy.
SKEW_VIEWS = build/views/clock_skew
SKEW_CORNERS := ss:125:wcs:1.08 ff:-40:bcs:1.32
clock-skew:
	mkdir -p $(SKEW_VIEWS)
	cp -R $(filter-out build .git,$(wildcard * .[!.]*)) $(SKEW_VIEWS)/
	printf '\n[[cell]]\nname = "vco_half"\nparasitics = "rc"\n' >> $(SKEW_VIEWS)/signoff/vco_adc.toml
	$(MAKE) -C $(SKEW_VIEWS) all
	cd $(SKEW_VIEWS) && signoff run signoff/vco_adc.toml --only drc,lvs,pex
	for corner in $(SKEW_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); \
	  $(MAKE) -s -C $(SKEW_VIEWS) corner-clock_skew PROCESS=$$1 TEMP=$$2 RES=$$3 VDD=$$4 & \
	done; wait

# PICTURE OF THE PAIR
# Written into doc/ for the half note, from the layout that make draws.
picture: build/gds/vco_adc.gds
	$(PYTHON) -m terraphase.picture build/gds/vco_adc.gds doc/half.png --width 800

ring-start: bench-ring_start
core-check: bench-core_check
control-pole: bench-control_pole

clean:
	rm -rf build

# COST OF A HALF
# Extracted views of another parameter set, drawn and extracted in a copy of
# the sources: make views DESIGN=designs/vco_adc_n12.toml
# Start one at a time. Two tilers started in the same second can crash in
# the kit's PCell loader, which shares a temporary file.
.PHONY: views half-cost
VIEWS = build/views/$(notdir $(basename $(DESIGN)))
views:
	mkdir -p $(VIEWS)
	cp -R $(filter-out build .git,$(wildcard * .[!.]*)) $(VIEWS)/
	$(MAKE) -C $(VIEWS) all DESIGN=$(DESIGN)
	cd $(VIEWS) && signoff run signoff/vco_adc.toml --only drc,lvs,pex

# The cost of a microsecond of those views, from benches/half_cost.sp:
# make half-cost DESIGN=designs/vco_adc_n12.toml RELTOL=1e-3 TMAX=500p CLOCK=held CELL=vco_core
# EXTRACTED points at the netlists of another extraction, and EDIT and NAME
# work as for the corner decks.
RELTOL ?= 1e-4
TMAX ?= 100p
CLOCK ?= running
CELL ?= vco_half
EXTRACTED ?= $(VIEWS)/build/signoff/vco_adc/netlists
COST_RUN = build/benches/$(or $(NAME),half_cost_$(notdir $(basename $(DESIGN)))_$(CELL)_$(CLOCK)_$(RELTOL)_$(TMAX)_$(PROCESS))

# instance and loads
# Every counter bit y[k] of a half, or every phase p[k] and n[k] of a lone
# core, carries the deck's load. vss goes to ground.
COST_DUT = $$1 == ".subckt" && $$2 == "$(CELL)" { \
  line = "Xdut"; \
  for (k = 3; k <= NF; k++) { \
    line = line " " ($$k == "vss" ? "0" : $$k); \
    if ($$k ~ /^(y|p|n)[0-9]+$$/) loads = loads "C" $$k " " $$k " 0 {load}\n"; \
  } \
  printf "%s %s\n%s", line, $$2, loads; \
}

# settings
COST_EDIT = -e 's/mos_tt/mos_$(PROCESS)/' -e 's/res_typ/res_$(RES)/' \
  -e 's/^.temp 27/.temp $(TEMP)/' -e 's/^.param vdd=1.2/.param vdd=$(VDD)/' \
  -e 's/^.option reltol=1e-4/.option reltol=$(RELTOL)/' -e 's/^.param tmax=100p/.param tmax=$(TMAX)/' \
  $(if $(filter held,$(CLOCK)),-e 's/^Vclk clk 0 .*/Vclk clk 0 0/') \
  $(if $(filter vco_core,$(CELL)),-e 's/^.param load=5f/.param load=2.5f/' -e 's/xdut\.\([pn]0\)/\1/g')

# figures
# ngspice's analysis time follows the wall clock, which other jobs stretch, so
# the CPU seconds come from time(1). The start run's files are start.*.
COST_FIGURES = FNR == 1 { part = FILENAME ~ /start/ ? "start" : "whole" } \
  /^[0-9.]+ [0-9.]+ [0-9.]+$$/ { cpu[part] = $$1 + $$2 } \
  /^Transient analysis time/ { analysis[part] = $$NF } \
  /^Accepted timepoints/ { steps[part] = $$NF } \
  /^Rejected timepoints/ { rejected[part] = $$NF } \
  /^Transient iterations/ { iterations[part] = $$NF } \
  /^[a-z_]+ = [-+.0-9e]+$$/ { print } \
  END { \
    printf "cpu_whole_s = %.1f\ncpu_start_s = %.1f\ncpu_timed_s = %.1f\n", cpu["whole"], cpu["start"], cpu["whole"] - cpu["start"]; \
    printf "analysis_whole_s = %.1f\nanalysis_timed_s = %.1f\n", analysis["whole"], analysis["whole"] - analysis["start"]; \
    printf "steps_whole = %d\nsteps_timed = %d\nrejected_timed = %d\n", steps["whole"], steps["whole"] - steps["start"], rejected["whole"] - rejected["start"]; \
    printf "iterations_timed = %d\n", iterations["whole"] - iterations["start"]; \
  }

half-cost: benches/half_cost.sp
	test -f $(EXTRACTED)/$(CELL).spice
	mkdir -p $(COST_RUN)
	{ echo "set num_threads=1"; cat $(KIT_NGSPICE)/.spiceinit; } > $(COST_RUN)/.spiceinit
	cp $(EXTRACTED)/$(CELL).spice $(COST_RUN)/cells.spice
	awk '$(COST_DUT)' $(COST_RUN)/cells.spice > $(COST_RUN)/dut.spice
	sed $(COST_EDIT) $(EDIT) $< > $(COST_RUN)/run.sp
	sed -e 's/^.param length=1.3u/.param length=0.3u/' $(COST_RUN)/run.sp > $(COST_RUN)/start.sp
	cd $(COST_RUN) && for deck in start run; do \
	  PDK=ihp-sg13g2 env time -f '%U %S %e' -o $$deck.time ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
	done
	cd $(COST_RUN) && awk '$(COST_FIGURES)' start.time start.log run.time run.log | tee run.figures
