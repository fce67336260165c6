# Ferry-TXclock build

PYTHON ?= python3
XSCHEM ?= xschem
BUILD := build
NETLIST := $(BUILD)/netlist

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.spice)))
MODELS := $(basename $(notdir $(wildcard benches/models/*.spice)))

NETLISTS := $(LEAVES:%=$(NETLIST)/%.spice) $(LEVELS:%=$(NETLIST)/%.spice) \
	$(MODELS:%=$(NETLIST)/models/%.spice)

.PHONY: all setup netlists test lock signoff check clean
.SECONDARY:

all: netlists

netlists: $(NETLISTS)

# Install what the build and tests use. cocotb is pinned, because the closed loop
# reads each control's bit string through its simulator handle.
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make git gcc >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest cocotb==2.1.0
	@for tool in ngspice xschem signoff iverilog vvp gcc; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f $${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi || \
		{ echo "missing the ASAP7 OSDI models under PDK_ROOT"; exit 1; }
	@mkdir -p $(HOME)/.xschem

# Netlist each leaf cell, then add the wire load
$(BUILD)/xschem/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/devices/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --rcfile cells/xschemrc -n -s -q -x -o $(abspath $(@D)) \
		--tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

$(NETLIST)/%.spice: $(BUILD)/xschem/%.spice tools/wireload.py
	@mkdir -p $(@D)
	$(PYTHON) tools/wireload.py $< $@

$(NETLIST)/%.spice: spice/%.spice tools/wireload.py
	@mkdir -p $(@D)
	$(PYTHON) tools/wireload.py $< $@

$(NETLIST)/models/%.spice: benches/models/%.spice
	@mkdir -p $(@D)
	cp $< $@

# Tests of the project's own code
test: netlists
	$(PYTHON) -m pytest -q tests

# Typical lock run alone, following the bench's progress file while signoff runs it
LOCK_LOG := $(BUILD)/signoff/ferry.sim.lock/spec/lock/tt/progress.log
LOCK_PROGRESS := ^(lock runs|calibration|band |[0-9]+ MHz: band|settling run|check run|model against|total_wall)

lock: netlists
	@rm -f $(LOCK_LOG)
	@signoff sim signoff/ferry.toml lock --corner tt > $(BUILD)/lock_signoff.txt 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(LOCK_LOG) ]; do sleep 1; done; \
	tail -n +1 -F --pid=$$sim $(LOCK_LOG) 2>/dev/null | grep --line-buffered -E '$(LOCK_PROGRESS)'; \
	wait $$sim; status=$$?; cat $(BUILD)/lock_signoff.txt; exit $$status

# Whole sign-off, then the open items
signoff: netlists
	signoff run signoff/ferry.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Everything that CI runs
check: test signoff

clean:
	rm -rf $(BUILD)

.PHONY: logic curves

# Calibration logic bench, closed around the loop model
logic:
	$(PYTHON) tests/logic/bench.py

.PHONY: driver

# Bring-up driver: build the library and run its bench against the logic
driver:
	$(PYTHON) tests/driver/driver_bench.py --build $(BUILD)

# Band curves of the loop model from the vco bench at each corner
curves: netlists
	@mkdir -p $(BUILD)/curves
	@for corner in tt ss ff; do \
		echo "curves: vco bench at $$corner"; \
		signoff sim signoff/ferry.toml vco --corner $$corner --out $(BUILD)/curves/$$corner \
			> $(BUILD)/curves/vco_$$corner.log || exit 1; \
		$(PYTHON) tools/curves.py $(BUILD)/curves/$$corner/spec/vco/$$corner/run.log --corner $$corner \
			--output tests/cases/band_curves_$$corner.json || exit 1; \
	done

.PHONY: wireloads crossings

# Every bench at every corner with the wire load on each local net doubled (outside CI).
# The logic bench is left out: it runs the register-transfer logic, which has no wire load.
WIRE_BENCHES := vco model lock cp pfd div buf hold lockwin
WIRE_RUN := $(BUILD)/wireloads
BASE_RUN ?= $(BUILD)/signoff/ferry/spec

wireloads: netlists
	@mkdir -p $(WIRE_RUN)
	signoff sim signoff/ferry.toml $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=0.30e-15 \
		--out $(WIRE_RUN) > $(WIRE_RUN).log 2>&1; echo "signoff sim exit code $$?" >> $(WIRE_RUN).log
	$(PYTHON) tools/wireloads.py --base $(BASE_RUN) --doubled $(WIRE_RUN)/spec --output doc/wireloads.md

# Each block's shortest bench under each crossing of the specification's ranges (outside CI)
crossings: netlists
	$(PYTHON) tools/crossings.py --run --runs $(BUILD)/crossings --output doc/crossings.md

.PHONY: flow flow-png

FLOW_RESULTS := $(BUILD)/flow/work/results/asap7/ferry_ctrl/base

# Calibration logic through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# Picture of the block that the last flow run routed
flow-png:
	$(PYTHON) flow/run.py --finish
	$(PYTHON) flow/routed_png.py $(FLOW_RESULTS)/6_final.gds doc/flow_routed.png

# Fixed deck whose CPU time compares the speed of hosts between CI runs
.PHONY: hostspeed
hostspeed:
	@mkdir -p $(BUILD)/hostspeed
	@printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' \
		"$${PDK_ROOT:-/opt/pdk}" > $(BUILD)/hostspeed/.spiceinit
	@sed -e 's|{PDK}|'"$${PDK_ROOT:-/opt/pdk}"'|' -e 's|{ROOT}|$(CURDIR)|' tools/hostspeed.sp > $(BUILD)/hostspeed/run.sp
	@cd $(BUILD)/hostspeed && ngspice -b run.sp > run.log 2>&1 || { cat run.log; exit 1; }
	@grep -q '^host deck ring period = [0-9]' $(BUILD)/hostspeed/run.log && \
		grep -q '^bench_cpu_s = [0-9]' $(BUILD)/hostspeed/run.log || \
		{ echo "host speed deck gave no period or no CPU time"; cat $(BUILD)/hostspeed/run.log; exit 1; }
	@grep -E '^host deck ring period|^bench_cpu_s' $(BUILD)/hostspeed/run.log
