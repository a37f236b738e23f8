# ----------------------------------------------------------------------------
# Makefile    USTED cells, views, sign-off and tests
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
BUILD    := build
TOOLS    := $(BUILD)/tools
CELLS    := usted_inv_1 usted_nand2_1
CONFIG   := signoff/usted.toml
JOBS     ?= $(shell nproc)
PACKAGES := cmake g++ make libboost-dev libboost-graph-dev libboost-test-dev python3

export PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

# one line per step, with its time
timed = start=$$(date +%s); $(2); status=$$?; \
        echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: setup packages tools cells views extract signoff test clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: packages tools

packages:
	@missing=$$(for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing:" $$missing; \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$missing; \
	fi
	@for tool in signoff ngspice magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

tools:
	cmake -S src -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(TOOLS) -j $(JOBS)

# ----------------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------------
cells: tools
	@for cell in $(CELLS); do $(TOOLS)/usted-cell $$cell --out $(BUILD) || exit 1; done

# committed LEF are copies of the built ones; signoff's rebuilt check compares
views: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

extract: cells
	signoff extract $(CONFIG)

signoff: cells
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	@$(call timed,tools,$(MAKE) --no-print-directory tools >/dev/null)
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,ctest,ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS))
	@$(call timed,signoff,signoff run $(CONFIG) | tee $(BUILD)/signoff.txt; \
	  tail -n 1 $(BUILD)/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)')

clean:
	rm -rf $(BUILD)
