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

CELLS := ans_tap_1 ans_delay_1
ANSTICK := build/cmake/anstick
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIMED := scripts/timed.sh

MAG := $(CELLS:%=$(BUILD)/mag/%.mag)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all deps tool cells views unit check signoff sizing clean

all: cells

deps:
	bash scripts/deps.sh

tool: deps
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(JOBS)

$(ANSTICK): tool

cells: tool
	$(MAKE) --no-print-directory $(GDS) $(LEF)

$(BUILD)/mag/%.mag $(BUILD)/compact/%.json: cells/%/%.stk rules/sky130.rules $(ANSTICK)
	@mkdir -p $(BUILD)/mag $(BUILD)/compact
	$(ANSTICK) compact $< --rules rules/sky130.rules $(RULE_FLAG) --node-limit $(NODE_LIMIT) \
		--mag $(BUILD)/mag/$*.mag --json $(BUILD)/compact/$*.json

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/mag/%.mag flow/magic/stream.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	env CELL=$* MAG_DIR=$(BUILD)/mag GDS_DIR=$(BUILD)/gds LEF_DIR=$(BUILD)/lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) flow/magic/stream.tcl < /dev/null > $(BUILD)/gds/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/gds/$*.log; exit 1; }

# copies the rebuilt abstracts over the committed ones
views: cells
	cp $(LEF) lef/$(if $(RULE_FLAG),relaxed/)

unit: tool
	ctest --test-dir build/cmake --output-on-failure

sizing:
	python3 benches/delay_sizing.py

check:
	@rm -f build/minutes.tsv
	$(TIMED) deps bash scripts/deps.sh
	$(TIMED) build $(MAKE) --no-print-directory cells
	$(TIMED) unit-tests ctest --test-dir build/cmake --output-on-failure
	@$(TIMED) signoff-anstick signoff run signoff/anstick.toml; echo $$? > build/signoff.status
	@echo "--- signoff/pending"
	@cat signoff/pending
	@echo "--- minutes"
	@python3 scripts/minutes.py build/minutes.tsv build/signoff/anstick/report.json
	@test "$$(cat build/signoff.status)" = 0 || { echo "sign-off ended in FAIL or ERROR"; exit 1; }

clean:
	rm -rf build
