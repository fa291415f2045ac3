RULES ?= default
NODE_LIMIT ?= 200000
JOBS ?= $(shell nproc)

ifeq ($(RULES),default)
BUILD := build
RULE_FLAG :=
else ifeq ($(RULES),relaxed)
BUILD := build/relaxed
RULE_FLAG := --relaxed
else
$(error RULES must be default or relaxed)
endif

CELLS := ans_tap_1 ans_delay_1 ans_trimdelay_1
TAP_CELLS := ans_tap_1
ANSTICK := build/cmake/anstick
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIMED := scripts/timed.sh

MAG := $(CELLS:%=$(BUILD)/mag/%.mag)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all deps tool cells views unit optimality gate-distance tap-original bench stick-cases kit-layouts chains check sizing mismatch mismatch-scales lsb-check block instance-check row-array clean

# a recipe that fails part way leaves no target that a later run would take as made
.DELETE_ON_ERROR:

all: cells

deps:
	bash scripts/deps.sh

# a copied tree (a fault build) carries a cache that names the original source folder
tool: deps
	@grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" build/cmake/CMakeCache.txt 2> /dev/null || rm -rf build/cmake
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(JOBS) --target anstick

cells: tool
	$(MAKE) --no-print-directory $(GDS) $(LEF)

define cell_rules
$(BUILD)/mag/$(1).mag $(BUILD)/compact/$(1).json: cells/$(1)/$(1).stk rules/sky130.rules $(ANSTICK)
	@mkdir -p $(BUILD)/mag $(BUILD)/compact
	$(ANSTICK) compact $$< --rules rules/sky130.rules $(RULE_FLAG) --node-limit $(NODE_LIMIT) \
		--mag $(BUILD)/mag/$(1).mag --json $(BUILD)/compact/$(1).json

$(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef: $(BUILD)/mag/$(1).mag flow/magic/stream.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	env CELL=$(1) MAG_DIR=$(BUILD)/mag GDS_DIR=$(BUILD)/gds LEF_DIR=$(BUILD)/lef \
		LEF_CLASS="$(if $(filter $(1),$(TAP_CELLS)),CORE WELLTAP,CORE)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) flow/magic/stream.tcl < /dev/null > $(BUILD)/gds/$(1).log 2>&1 \
		|| { tail -20 $(BUILD)/gds/$(1).log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# copies the rebuilt abstracts over the committed ones
views: cells
	cp $(LEF) lef/$(if $(RULE_FLAG),relaxed/)

PYTHON := .venv/bin/python
CASES := $(wildcard tests/cases/*.inst)
REFUSED := $(shell grep -v '^\#' tests/cases/refused.tsv | cut -f1)
CHAINS := $(foreach count,1 2 4 8 16 32,tests/cases/chain_$(count).stk)
STICK_CASES := $(filter-out $(REFUSED:%=tests/cases/%.stk),$(wildcard tests/cases/*.stk))

unit: tool
	cmake --build build/cmake -j $(JOBS) --target unit_tests
	ctest --test-dir build/cmake --output-on-failure
	$(PYTHON) -m pytest -q tests/python

optimality: cells
	$(PYTHON) check/optimality.py --anstick $(ANSTICK) --rules rules/sky130.rules $(RULE_FLAG) --build $(BUILD) \
		--cells $(CELLS) --cases $(CASES) --sticks $(STICK_CASES) \
		--widths tests/cases/widths.tsv --misses tests/cases/misses.tsv --jobs $(JOBS)

# every pmos gate against the HVTP collar and both cell sides, which neither deck checks against drawn HVTP
gate-distance: cells
	$(PYTHON) check/gate_distance.py $(RULE_FLAG) $(MAG)

KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# signoff's original check compares no cell without devices, so this stands in for the tap
tap-original: cells
	$(PYTHON) check/same_as_kit.py --gds $(BUILD)/gds/ans_tap_1.gds --cell ans_tap_1 \
		--kit-gds $(KIT_GDS) --kit-cell sky130_fd_sc_hd__tapvpwrvgnd_1

# the kit-width bench: kit functions and the stack, band and stub cases compacted, judged by the sign-off command
KIT_FUNCTIONS := inv_1 inv_2 nand2_1 nor2_1 nand3_1 a21oi_1 o21ai_0 mux2i_1 maj3_1 dfxtp_1
KIT_CASES := $(KIT_FUNCTIONS:%=tests/cases/kit_%.stk) \
	$(foreach case,stack_unequal stack_unequal_contact band_two_heights pad_stub stack2 jog2 pad_between_gates \
		met1_two_heights,tests/cases/$(case).stk)
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

stick-cases: cells
	$(PYTHON) check/kit_bench.py --anstick $(ANSTICK) --rules rules/sky130.rules --config signoff/kit_functions.toml \
		--kit-lef $(KIT_LEF) --checks drc,lvs --also abutment --out build/kit/kit_table.md $(KIT_CASES)
	signoff run signoff/dual_arc.toml --only drc,faults

# the cases' layouts alone, for the build of a fault
kit-layouts: tool
	$(PYTHON) check/kit_bench.py --anstick $(ANSTICK) --rules rules/sky130.rules --config signoff/kit_functions.toml \
		--kit-lef $(KIT_LEF) --layouts-only $(KIT_CASES)

bench: stick-cases
	$(PYTHON) check/bench.py --anstick $(ANSTICK) --rules rules/sky130.rules --cells $(CELLS) --cases $(CASES) \
		--sticks $(CHAINS) --kit-table build/kit/kit_table.md --out reports/compactor_bench.md

# rewrites the generated inverter chains of tests/cases
chains:
	python3 check/chain_cells.py

sizing:
	python3 benches/delay_sizing.py

# the study Mismatch budget: 200 samples of the chosen sampler and the line stages at each corner, then the lines;
# mismatch runs the drawn scale, mismatch-scales every scale of SCALES (second round), each after the last
SAMPLER ?= tgff:3
SCALES ?= 2 2.5 3
mismatch:
	$(PYTHON) benches/mismatch_budget.py run --sampler $(SAMPLER)
	$(PYTHON) benches/mismatch_lines.py $$($(PYTHON) benches/mismatch_budget.py files) \
		--json reports/mismatch_lines_x$$($(PYTHON) benches/mismatch_budget.py files --scale-only).json

mismatch-scales:
	status=0; for scale in $(SCALES); do \
		$(PYTHON) benches/mismatch_budget.py run --sampler $(SAMPLER) --scale $$scale || exit 1; \
		$(PYTHON) benches/mismatch_lines.py reports/mismatch_budget_x$${scale}_*.csv \
			--json reports/mismatch_lines_x$$scale.json || status=1; \
	done; exit $$status

# netlists from signoff extract, as the sign-off simulates them, for char/ and the second check of the LSB
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
define extract_rule
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).spice signoff/anstick.toml
	signoff extract signoff/anstick.toml $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call extract_rule,$(cell))))

extract: cells
	$(MAKE) --no-print-directory $(EXTRACTED)

# the Liberty and Verilog models of the leaf cells from their extracted netlists, into build/char;
# VIEWS=1 copies them over lib/ and verilog/
.PHONY: char extract
char: extract
	$(PYTHON) char/characterise.py --jobs $(JOBS) $(if $(VIEWS),--views)

# the second check of the stage bench's LSB, then a copy with a deliberate factor of 2 that must fail it
lsb-check: extract
	$(PYTHON) benches/lsb_check.py
	rm -rf build/lsb_planted && mkdir -p build/lsb_planted/benches build/lsb_planted/signoff
	cp benches/lsb_check.py benches/stage_lsb.sp build/lsb_planted/benches/
	cp signoff/anstick.limits.toml build/lsb_planted/signoff/
	cd build/lsb_planted && patch -s -p1 < ../../tests/faults/lsb_check_current.patch
	! $(PYTHON) build/lsb_planted/benches/lsb_check.py --netlists build/extracted > build/lsb_planted/check.txt
	grep '^FAIL: codes' build/lsb_planted/check.txt

# tdc16_ans, the converter from the row cells, placed and routed by the ORFS flow (sky130hd platform)
BLOCK := build/tdc16_ans
BLOCK_RESULTS := $(BLOCK)/work/results/sky130hd/tdc16_ans/base
BLOCK_ASIDE := --aside ans_tap_1 --aside 'sky130_fd_sc_hd__fill_*'

$(BLOCK)/tdc16_ans.v: flow/tdc_netlist.py
	$(PYTHON) flow/tdc_netlist.py tdc16_ans --output $@

$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds: $(BLOCK)/tdc16_ans.v $(wildcard flow/tdc16_ans/*) $(GDS) \
		$(CELLS:%=lef/%.lef) lib/anstick__tt_025C_1v80.lib
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK)/work $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/tdc16_ans/config.mk) \
		WORK_HOME=$(abspath $(BLOCK)/work) NUM_CORES=$(JOBS) > $(BLOCK)/flow.log 2>&1 \
		|| { tail -30 $(BLOCK)/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/6_final.gds
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK)/6_final.odb

block: cells $(BLOCK)/6_final.odb

# the routed block holds the netlist's instances; a copy of the netlist without one must fail
instance-check: block
	$(PYTHON) check/routed_instances.py --odb $(BLOCK)/6_final.odb --netlist $(BLOCK)/tdc16_ans.v $(BLOCK_ASIDE)
	sed '/ slice9_sampler /d' $(BLOCK)/tdc16_ans.v > $(BLOCK)/planted_missing.v
	! $(PYTHON) check/routed_instances.py --odb $(BLOCK)/6_final.odb --netlist $(BLOCK)/planted_missing.v \
		$(BLOCK_ASIDE) > $(BLOCK)/planted_missing.txt
	grep '^FAIL: added: slice9_sampler ' $(BLOCK)/planted_missing.txt
	SOURCE=$(BLOCK)/6_final.odb INSTANCE=slice9_sampler COPY=$(BLOCK)/planted_missing.odb \
		openroad -no_init -exit check/remove_instance.tcl > $(BLOCK)/planted_missing_odb.log 2>&1
	! $(PYTHON) check/routed_instances.py --odb $(BLOCK)/planted_missing.odb --netlist $(BLOCK)/tdc16_ans.v \
		$(BLOCK_ASIDE) > $(BLOCK)/planted_missing_odb.txt
	grep '^FAIL: missing: slice9_sampler ' $(BLOCK)/planted_missing_odb.txt

# the row cells in seven flipped rows among kit cells, every end at diagonal corners, judged by drc; the fault
# no_collar of signoff/row_array.toml builds the array again from cells without their HVTP collar
ROW_ARRAY := build/row_array/row_array.gds

$(ROW_ARRAY): check/row_array.py $(GDS) $(LEF)
	$(PYTHON) check/row_array.py --cells $(CELLS) --gds '$(BUILD)/gds/{cell}.gds' --lef '$(BUILD)/lef/{cell}.lef' \
		--kit-gds $(KIT_GDS) --kit-lef $(KIT_LEF) --out $@

row-array: cells
	$(MAKE) --no-print-directory $(ROW_ARRAY)
	signoff run signoff/row_array.toml --only drc,faults

check:
	@rm -f build/minutes.tsv
	$(TIMED) deps bash scripts/deps.sh
	$(TIMED) build $(MAKE) --no-print-directory cells
	$(TIMED) unit-tests $(MAKE) --no-print-directory unit
	$(TIMED) optimality $(MAKE) --no-print-directory optimality
	$(TIMED) gate-distance $(MAKE) --no-print-directory gate-distance
	$(TIMED) tap-original $(MAKE) --no-print-directory tap-original
	$(TIMED) stick-cases $(MAKE) --no-print-directory stick-cases
	$(TIMED) row-array $(MAKE) --no-print-directory row-array
	$(TIMED) characterise $(MAKE) --no-print-directory char
	$(TIMED) lsb-check $(MAKE) --no-print-directory lsb-check
	$(TIMED) block $(MAKE) --no-print-directory block
	$(TIMED) instance-check $(MAKE) --no-print-directory instance-check
	@$(TIMED) signoff-anstick signoff run signoff/anstick.toml; echo $$? > build/signoff.status
	@echo "--- signoff/pending"
	@cat signoff/pending
	@echo "--- minutes"
	@python3 scripts/minutes.py build/minutes.tsv build/signoff/anstick/report.json
	@test "$$(cat build/signoff.status)" = 0 || { echo "sign-off ended in FAIL or ERROR"; exit 1; }

clean:
	rm -rf build
