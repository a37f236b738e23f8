# ----------------------------------------------------------------------------
# Makefile    USTED cells, views, sign-off and tests
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
BUILD    := build
TOOLS    := $(BUILD)/tools
CELLS    := usted_inv_1 usted_nand2_1 usted_xor2_1 usted_clkdly_1 usted_tedl_1
CONFIG   := signoff/usted.toml
JOBS     ?= $(shell nproc)
PACKAGES := cmake g++ make libboost-dev libboost-graph-dev libboost-test-dev python3

export PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME  ?= /opt/orfs/flow

# one line per step, with its time
timed = start=$$(date +%s); $(2); status=$$?; \
        echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup packages tools cells views fault-drc fault-points $(FAULT_DRC) $(FAULT_RUNS) extract lib verilog lib-views block compare stack-keeper window inv6-dc ted-table mc-failures mismatch-probe signoff pending test clean

# ----------------------------------------------------------------------------
# Views of the library
# ----------------------------------------------------------------------------
all: packages cells extract lib verilog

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
	@for tool in signoff ngspice magic netgen klayout iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

tools:
	cmake -S src -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(TOOLS) -j $(JOBS)

# ----------------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------------
# A cell is drawn again only when its stick file, a stick file it uses, its
# schematic, the rules or the tool is newer than its GDS, because the latch
# takes about a minute to route.
cells: tools
	@for cell in $(CELLS); do \
	  stick=cells/$$cell/$$cell.stk; \
	  used=$$(awk '$$1 == "use" { print "cells/" $$2 "/" $$2 ".stk" }' $$stick); \
	  if [ -f $(BUILD)/gds/$$cell.gds ] && [ -f $(BUILD)/lef/$$cell.lef ] && \
	     [ -z "$$(find $$stick cells/$$cell/$$cell.cdl $$used rules/sg13g2.rules $(TOOLS)/usted-cell \
	              -newer $(BUILD)/gds/$$cell.gds)" ]; then continue; fi; \
	  $(TOOLS)/usted-cell $$cell --out $(BUILD) || exit 1; \
	done

# committed LEF are copies of the built ones; signoff's rebuilt check compares
views: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

extract: cells
	signoff extract $(CONFIG)

# Every planted fault drawn on a copy and run through the kit's DRC. The
# copy takes the tools as built (-o tools), because cmake refuses a cache
# made for another source path, and the other cells' views as built.
FAULT_WORK    := $(BUILD)/fault_drc
FAULT_PATCHES := $(wildcard tests/faults/*.patch)
FAULT_DRC     := $(patsubst tests/faults/%.patch,fault-drc-%,$(FAULT_PATCHES))

fault-drc: $(FAULT_DRC)

$(FAULT_DRC): fault-drc-%: cells
	@copy=$(FAULT_WORK)/$*; \
	rm -rf $$copy && mkdir -p $$copy/$(BUILD) && \
	tar --exclude=./$(BUILD) --exclude=./.git -cf - . | tar -xf - -C $$copy && \
	cp -r $(BUILD)/gds $(BUILD)/lef $$copy/$(BUILD)/ || exit 1; \
	patch -s -p1 -d $$copy < tests/faults/$*.patch || { echo "$*: patch does not apply"; exit 1; }; \
	$(MAKE) --no-print-directory -C $$copy -o tools cells TOOLS=$(CURDIR)/$(TOOLS) CELLS=usted_tedl_1 \
	  > $$copy/cells.log 2>&1 || { tail -n 20 $$copy/cells.log; echo "$*: cell not drawn"; exit 1; }; \
	(cd $$copy && signoff run $(CONFIG) --only drc) > $$copy/drc.log 2>&1; \
	grep -q '^PASS  drc' $$copy/drc.log || { grep -E '^ +fail' $$copy/drc.log; echo "$*: DRC not clean"; exit 1; }; \
	echo "$*: DRC clean"

# Each patched latch of fault-drc extracted and run at the points where the
# faults show (fs 125 C and sf -40 C at 0.35 V, tt 25 C at 1.2 V), outside CI
FAULT_POINTS := fs:125:0.35:ted_detect fs:125:0.35:ted_hold sf:-40:0.35:ted_detect tt:25:1.2:ted_detect
FAULT_RUNS   := $(patsubst tests/faults/%.patch,fault-points-%,$(FAULT_PATCHES))

fault-points: $(FAULT_RUNS)

$(FAULT_RUNS): fault-points-%: fault-drc-%
	@copy=$(FAULT_WORK)/$*; \
	(cd $$copy && signoff extract $(CONFIG) > extract.log 2>&1) || { echo "$*: extraction failed"; exit 1; }; \
	for point in $(FAULT_POINTS); do \
	  IFS=: read corner temp vdd bench <<< "$$point"; \
	  (cd $$copy && signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	    -j 1 --out build/points) > $$copy/points.log 2>&1; \
	  grep -E '^row (k_droop|hold_k_droop|hold_low|no_false_error|detect_late_cold),' $$copy/points.log | sed "s/^/$*: /"; \
	done

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
LIB_CORNERS := tt ss

# The corners run side by side, each with its share of the cores, so that
# neither corner's last runs leave a core idle while the other waits; each
# corner's output goes to build/lib_CORNER.log and is printed after both.
LIB_WORKERS = $(shell n=$$(( $(JOBS) / $(words $(LIB_CORNERS)) )); echo $$(( n > 0 ? n : 1 )))

lib: extract
	@pids=""; for corner in $(LIB_CORNERS); do \
	  python3 char/characterise.py --corner $$corner --cells $(CELLS) --out $(BUILD)/lib \
	    --workers $(LIB_WORKERS) > $(BUILD)/lib_$$corner.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LIB_CORNERS); do cat $(BUILD)/lib_$$corner.log; done; exit $$status

# Verilog models with specify delays from the built tt Liberty
verilog: lib
	python3 char/specify.py $(BUILD)/lib/usted_tt_1p20V_25C.lib cells --out $(BUILD)/verilog --cells $(CELLS)

# committed Liberty and models are copies of the built ones
lib-views: verilog
	cp $(BUILD)/lib/*.lib lib/
	for model in $(BUILD)/verilog/*/*.v; do cp $$model cells/$$(basename $$(dirname $$model))/; done

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

BLOCK_WORK := $(CURDIR)/$(BUILD)/block
BLOCK_RUN  := $(BLOCK_WORK)/results/ihp-sg13g2/phases/base
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/phases/base

# The flow starts from an empty folder every time, because its steps do not
# depend on the hook scripts or on the block's configuration.
block: cells
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	@echo "flow log: $(BLOCK_WORK)/flow.log"
	@$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile finish \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) \
	  USTED_CELLS="$(CELLS)" NUM_CORES=$(JOBS) > $(BLOCK_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(BLOCK_WORK)/flow.log; exit 1; }
	@for key in 'Number of violations' 'Total wire length =' 'Total number of vias ='; do \
	  grep -h "$$key" $(BLOCK_LOGS)/5_2_route.log | tail -n 1; done
	python3 block/phases.py $(BLOCK_RUN)/6_final.def $(CELLS)

# ----------------------------------------------------------------------------
# TED latch window and tables from the last sign-off run
# ----------------------------------------------------------------------------

window:
	python3 char/window.py $(BUILD)/signoff/usted/spec/values.csv

ted-table:
	python3 char/ted_table.py

# failing Monte Carlo samples by seed, and the probe's spread against the kit
mc-failures:
	python3 char/mc_failures.py $(BUILD)/signoff/usted/spec/values.csv

mismatch-probe:
	python3 char/mismatch_probe.py $(BUILD)/signoff/usted/spec/values.csv

# ----------------------------------------------------------------------------
# TED latch stack against keeper
# ----------------------------------------------------------------------------

# one run a point (corner:temperature:VDD); the deck's own title line first
STACK_POINTS := tt:25:0.35 tt:-40:0.35 sf:25:0.35 sf:-40:0.35 fs:25:0.35 fs:125:0.35 \
                tt:25:1.2 sf:-40:1.2 fs:125:1.2

stack-keeper:
	@mkdir -p $(BUILD)/stack_keeper && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/stack_keeper/
	@for point in $(STACK_POINTS); do \
	  corner=$$(echo $$point | cut -d: -f1); temp=$$(echo $$point | cut -d: -f2); \
	  supply=$$(echo $$point | cut -d: -f3); \
	  { head -n 1 benches/ted_stack_keeper.sp; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$$corner"; \
	    echo ".temp $$temp"; echo ".param vdd=$$supply"; tail -n +2 benches/ted_stack_keeper.sp; } \
	    > $(BUILD)/stack_keeper/deck.sp; \
	  printf '%s %4s C %4s V: ' $$corner $$temp $$supply; \
	  (cd $(BUILD)/stack_keeper && PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1) | \
	    awk '/^[a-z_]+ = /{printf "%s = %.3g  ", $$1, $$3} END{print ""}'; \
	done

# ----------------------------------------------------------------------------
# TED latch inverter 6 threshold
# ----------------------------------------------------------------------------

# one DC sweep a point (corner:temperature) at 0.35 V; a point without a
# threshold stops the target
INV6_POINTS := tt:-40 tt:25 tt:125 ss:-40 ss:25 ss:125 fs:-40 fs:25 fs:125 sf:-40 sf:25 sf:125

inv6-dc:
	@mkdir -p $(BUILD)/inv6_dc && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/inv6_dc/
	@for point in $(INV6_POINTS); do \
	  corner=$$(echo $$point | cut -d: -f1); temp=$$(echo $$point | cut -d: -f2); \
	  { head -n 1 benches/inv6_dc.sp; \
	    echo ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$$corner"; \
	    echo ".temp $$temp"; echo ".param vdd=0.35"; tail -n +2 benches/inv6_dc.sp; } \
	    > $(BUILD)/inv6_dc/deck.sp; \
	  vm=$$(cd $(BUILD)/inv6_dc && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1 | \
	        awk '$$1 == "vm" && $$2 == "=" && $$3 ~ /^[-+0-9.eE]+$$/ { print $$3 }'); \
	  [ -n "$$vm" ] || { echo "$$corner $$temp C: no threshold"; exit 1; }; \
	  printf '%s %4s C 0.35 V: vm = %.4f V\n' $$corner $$temp $$vm; \
	done

# ----------------------------------------------------------------------------
# TED latch output stage candidates
# ----------------------------------------------------------------------------

# Each candidate edits the latch's schematic in a copy (sed script edit_NAME) and
# runs on the schematic, outside CI; "before" is the latch of 3d21ed3, whose
# pins were nodes of its loops. ERROR's last inverter is x1 to x4 times the
# row inverter, and the inverter before it (MNEA, MPEA) 0.15/0.36, 0.30/0.72,
# 0.47/1.12 or 0.47/0.36 um, the last being the drawn latch, which the final
# case runs with inverter 6's NMOS at L = 0.20 um.
STAGE_WORK  := $(BUILD)/output_stage
STAGE_EB    := s/^MNEA\(.*\)w=0.47u/MNEA\1w=0.15u/
STAGE_WIDE  := s/^MNEA\(.*\)w=0.47u/MNEA\1w=0.30u/;s/^MPEA\(.*\)w=0.36u/MPEA\1w=0.72u/
STAGE_CASES := before x1 x2 x3 x3_wide_eb x4_wide_eb x3_row_eb x3_skewed_eb x3_skewed_eb_mne20
STAGE_MC    := before x3 x3_row_eb x3_skewed_eb x3_skewed_eb_mne20
STAGE_LOADS := tt:25:1.2:100f,200f tt:25:0.35:100f,200f

edit_x1                 := s/w=1.41u l=0.20u/w=0.47u l=0.20u/;s/w=3.36u l=0.13u/w=1.12u l=0.13u/;$(STAGE_EB)
edit_x2                 := s/w=1.41u l=0.20u/w=0.94u l=0.20u/;s/w=3.36u l=0.13u/w=2.24u l=0.13u/;$(STAGE_EB)
edit_x3                 := $(STAGE_EB)
edit_x3_wide_eb         := $(STAGE_WIDE)
edit_x4_wide_eb         := s/w=1.41u l=0.20u/w=1.88u l=0.20u/;s/w=3.36u l=0.13u/w=4.48u l=0.13u/;$(STAGE_WIDE)
edit_x3_row_eb          := s/^MPEA\(.*\)w=0.36u/MPEA\1w=1.12u/
edit_x3_skewed_eb       :=
edit_x3_skewed_eb_mne20 := s/^MNE\(.*\)l=0.16u/MNE\1l=0.20u/

.PHONY: output-stage $(addprefix output-stage-,$(STAGE_CASES))
output-stage: $(addprefix output-stage-,$(STAGE_CASES))
	@cat $(foreach case,$(STAGE_CASES),$(STAGE_WORK)/$(case)/figures.txt)

$(addprefix output-stage-,$(STAGE_CASES)): output-stage-%:
	@copy=$(STAGE_WORK)/$*; rm -rf $$copy && mkdir -p $$copy && \
	tar --exclude=./$(BUILD) --exclude=./.git -cf - . | tar -xf - -C $$copy; \
	if [ $* = before ]; then \
	  git show 3d21ed3:cells/usted_tedl_1/usted_tedl_1.cdl > $$copy/cells/usted_tedl_1/usted_tedl_1.cdl; \
	elif [ -n '$(edit_$*)' ]; then sed -i '$(edit_$*)' $$copy/cells/usted_tedl_1/usted_tedl_1.cdl; fi; \
	for point in $(STAGE_LOADS); do \
	  IFS=: read corner temp vdd loads <<< "$$point"; out=build/load_$${corner}_$${vdd}; \
	  (cd $$copy && signoff sim $(CONFIG) ted_load --schematic --corner $$corner --at vdd=$$vdd \
	    --at temp=$$temp --at error_load=$$loads -j 1 --out $$out) > $$copy/load.log 2>&1; \
	  for run in $$copy/$$out/spec/ted_load/*; do \
	    echo "$* $$(basename $$run): $$(grep -h -E '^(setup_ns|error_misses|q_misses|error_peak_pct) =' \
	      $$run/run.log | awk '{ printf "%s %.4g  ", $$1, $$3 }')"; done; \
	done > $$copy/figures.txt; \
	(cd $$copy && signoff sim $(CONFIG) ted_detect --schematic --corner tt --at vdd=1.2 --at temp=25 \
	  -j 1 --out build/detect) > $$copy/detect.log 2>&1; \
	echo "$* tt 25 C 1.2 V: $$(grep -h -E '^(setup_fall_clk_ns|false_errors|clear_faults) =' \
	  $$copy/build/detect/spec/ted_detect/*/run.log | awk '{ printf "%s %.4g  ", $$1, $$3 }')" >> $$copy/figures.txt; \
	if echo " $(STAGE_MC) " | grep -q " $* "; then \
	  (cd $$copy && signoff sim $(CONFIG) ted_mc --schematic --corner sf --at vdd=0.35 --at temp=-40 \
	    -j 1 --out build/mc_cold) > $$copy/mc.log 2>&1; \
	  echo "$* sf -40 C 0.35 V: mc_cold $$(grep -l '^correct = 1' $$copy/build/mc_cold/spec/ted_mc/*/run.log | wc -l) of 50 correct" \
	    >> $$copy/figures.txt; \
	fi

# ----------------------------------------------------------------------------
# TED latch error end under mismatch
# ----------------------------------------------------------------------------

# Each candidate edits the latch of c33024d (inverter 6's NMOS 0.15/0.16 um,
# MP1 0.30/0.30 um, the eb inverter's PMOS 0.36 um) in a copy of the project,
# with the sed scripts end_cdl_NAME on its schematic and end_stk_NAME on its
# stick file, and runs ted_mc at the three Monte Carlo rows' points with
# their 50 seeds, on the schematic. The cases of END_DRAWN are also drawn,
# checked (drc and lvs), extracted and run on the extracted netlist, and
# those of END_DETECT run the detection bench at 0.35 V on the schematic.
# "before" is the latch of 3d21ed3, before its output stages. A drawn case
# draws its own latch, whose GDS the copy drops. END_JOBS ngspice runs at
# a time per case (default 1). Outside CI; needs git and build/tools.
END_WORK   := $(BUILD)/error_end
END_BASE   := c33024d
END_CASES  := before base mne30 mne47 mne30_l20 eb112 mne30_eb112 mne30_mp60 mne47_eb112 mne47_mp60 mne47_eb112_mp60
END_DRAWN  := mne30 mne30_mp60 mne47 mne47_mp60 mne47_eb112_mp60
END_DETECT := base mne47_eb112 mne47_mp60 mne47_eb112_mp60
END_MC     := tt:25 fs:25 sf:-40
END_JOBS   ?= 1

END_N30C := s/^MNE \(.*\)w=0.15u/MNE \1w=0.30u/
END_N47C := s/^MNE \(.*\)w=0.15u/MNE \1w=0.47u/
END_L20C := s/^MNE \(.*\)l=0.16u/MNE \1l=0.20u/
END_EBC  := s/^MPEA\(.*\)w=0.36u/MPEA\1w=1.12u/
END_MPC  := s/^MPK \(.*\)w=0.30u/MPK \1w=0.60u/
END_N30S := s/^\(device  MNE    22   n     k      \)0.15/\10.30/
END_N47S := s/^\(device  MNE    22   n     k      \)0.15/\10.47/
END_EBS  := s/^\(device  MPEA   21   p     e      \)0.36/\11.12/
END_MPS  := s/^\(device  MPK    27   p     clkd   \)0.30/\10.60/

end_cdl_mne30            := $(END_N30C)
end_cdl_mne47            := $(END_N47C)
end_cdl_mne30_l20        := $(END_N30C);$(END_L20C)
end_cdl_eb112            := $(END_EBC)
end_cdl_mne30_eb112      := $(END_N30C);$(END_EBC)
end_cdl_mne30_mp60       := $(END_N30C);$(END_MPC)
end_cdl_mne47_eb112      := $(END_N47C);$(END_EBC)
end_cdl_mne47_mp60       := $(END_N47C);$(END_MPC)
end_cdl_mne47_eb112_mp60 := $(END_N47C);$(END_EBC);$(END_MPC)
end_stk_mne30            := $(END_N30S)
end_stk_mne47            := $(END_N47S)
end_stk_mne30_mp60       := $(END_N30S);$(END_MPS)
end_stk_mne47_mp60       := $(END_N47S);$(END_MPS)
end_stk_mne47_eb112_mp60 := $(END_N47S);$(END_EBS);$(END_MPS)

# ted_mc at the rows' points on the copy's netlist ($2: --schematic or
# nothing), one line a point with the correct samples and the failing seeds
define end_mc
	for point in $(END_MC); do \
	  corner=$${point%%:*}; temp=$${point##*:}; out=build/mc_$1_$$corner; \
	  (cd $$copy && signoff sim $(CONFIG) ted_mc $2 --corner $$corner --at vdd=0.35 --at temp=$$temp \
	    -j $(END_JOBS) --out $$out) > $$copy/mc.log 2>&1; \
	  logs=$$(ls -d $$copy/$$out/spec/ted_mc/*_sample_* 2>/dev/null); \
	  [ -n "$$logs" ] || { echo "$*: no ted_mc run at $$corner (see $$copy/mc.log)"; exit 1; }; \
	  echo "$* $1 $$corner $$temp C 0.35 V: $$(grep -l '^correct = 1' $$copy/$$out/spec/ted_mc/*/run.log | wc -l) of \
	    $$(echo $$logs | wc -w) correct; failing seeds: $$(for run in $$logs; do \
	    grep -q '^correct = 1' $$run/run.log || echo $${run##*_sample_}; done | sort -n | tr '\n' ' ')" \
	    >> $$copy/figures.txt; \
	  echo "$* $1 $$corner $$temp C 0.35 V: samples with clear faults, false errors, missed errors, Q errors:\
	    $$(for kind in clear_faults false_errors missed_errors q_errors; do for run in $$logs; do \
	      awk -v kind=$$kind '$$1 == kind && $$2 == "=" && $$3 + 0 > 0' $$run/run.log; done | wc -l; done | tr '\n' ' ')" \
	    >> $$copy/figures.txt; \
	done
endef

.PHONY: error-end $(addprefix error-end-,$(END_CASES))
error-end: $(addprefix error-end-,$(END_CASES))
	@cat $(foreach case,$(END_CASES),$(END_WORK)/$(case)/figures.txt)

$(addprefix error-end-,$(END_CASES)): error-end-%:
	@copy=$(END_WORK)/$*; rm -rf $$copy && mkdir -p $$copy/$(BUILD) && \
	tar --exclude=./$(BUILD) --exclude=./.git -cf - . | tar -xf - -C $$copy; : > $$copy/figures.txt; \
	if [ $* = before ]; then \
	  git show 3d21ed3:cells/usted_tedl_1/usted_tedl_1.cdl > $$copy/cells/usted_tedl_1/usted_tedl_1.cdl; \
	else \
	  git show $(END_BASE):cells/usted_tedl_1/usted_tedl_1.cdl > $$copy/cells/usted_tedl_1/usted_tedl_1.cdl; \
	  git show $(END_BASE):cells/usted_tedl_1/usted_tedl_1.stk > $$copy/cells/usted_tedl_1/usted_tedl_1.stk; \
	  sed -i '$(end_cdl_$*)' $$copy/cells/usted_tedl_1/usted_tedl_1.cdl; \
	  sed -i '$(end_stk_$*)' $$copy/cells/usted_tedl_1/usted_tedl_1.stk; \
	fi; \
	$(call end_mc,schematic,--schematic); \
	if echo " $(END_DETECT) " | grep -q " $* "; then \
	  (cd $$copy && signoff sim $(CONFIG) ted_detect --schematic --at vdd=0.35 -j $(END_JOBS) --out build/detect) \
	    > $$copy/detect.log 2>&1; \
	  for run in $$copy/build/detect/spec/ted_detect/*; do \
	    echo "$* schematic $$(basename $$run): $$(grep -h -E '^(setup_fall_clk_ns|flag_gap|missed_errors|false_errors|clear_faults) =' \
	      $$run/run.log | awk '{ printf "%s %.4g  ", $$1, $$3 }')"; done >> $$copy/figures.txt; \
	fi; \
	if echo " $(END_DRAWN) " | grep -q " $* "; then \
	  cp -r $(BUILD)/gds $(BUILD)/lef $$copy/$(BUILD)/ && rm $$copy/$(BUILD)/gds/usted_tedl_1.gds && \
	  $(MAKE) --no-print-directory -C $$copy -o tools cells TOOLS=$(CURDIR)/$(TOOLS) CELLS=usted_tedl_1 \
	    > $$copy/cells.log 2>&1 || { echo "$*: cell not drawn"; exit 1; }; \
	  (cd $$copy && signoff run $(CONFIG) --only drc,lvs) > $$copy/drc.log 2>&1; \
	  grep -q '^PASS  drc' $$copy/drc.log && grep -q '^PASS  lvs' $$copy/drc.log || { echo "$*: drc or lvs fails"; exit 1; }; \
	  (cd $$copy && signoff extract $(CONFIG)) > $$copy/extract.log 2>&1 || { echo "$*: extraction failed"; exit 1; }; \
	  $(call end_mc,extracted,); \
	fi

# ----------------------------------------------------------------------------
# Comparison with the kit
# ----------------------------------------------------------------------------

compare: extract
	$(PYTHON_EXE) char/compare.py --jobs $(JOBS)

# ----------------------------------------------------------------------------
# TED latch constraints against D's and CLK's transitions
# ----------------------------------------------------------------------------

# full searches over both transitions at tt and ss, about 35 minutes on 4
# cores; needs build/extracted and build/lef, outside CI
.PHONY: constraint-slews
constraint-slews: extract
	python3 char/constraint_slews.py --corners tt ss --data-slews 0.015,0.075,0.16,0.32,0.65,1.3 \
	  --clock-slews 0.015,0.075,0.16,0.32,0.65,1.3 --loads 0.0035,0.008,0.018 --workers $(JOBS) --out doc/constraint_slews.rst

# ----------------------------------------------------------------------------
# Length study of the LV devices
# ----------------------------------------------------------------------------

.PHONY: length-study
length-study:
	python3 char/length_study.py --workers $(JOBS)

# ----------------------------------------------------------------------------
# Leakage at K of the extracted TED latch
# ----------------------------------------------------------------------------

# needs build/extracted/usted_tedl_1.spice and the last sign-off run's
# detection bench; the script runs at most three ngspice processes at once
.PHONY: k-leak
k-leak:
	python3 char/k_leak.py

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: verilog block
	signoff run $(CONFIG)

# every open row, including those that no check of signoff prints
pending:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test:
	@$(call timed,setup,$(MAKE) --no-print-directory setup >/dev/null)
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,lib,$(MAKE) --no-print-directory verilog)
	@$(call timed,block,$(MAKE) --no-print-directory block)
	@$(call timed,faultdrc,$(MAKE) --no-print-directory -k -j $(JOBS) fault-drc)
	@$(call timed,ctest,ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS))
	@$(call timed,signoff,signoff run $(CONFIG) | tee $(BUILD)/signoff.txt; \
	  $(MAKE) --no-print-directory pending; \
	  tail -n 1 $(BUILD)/signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)')
	@# the failure list exits 1 for a failing sample, which pending holds, and 2 for input it cannot read
	@$(call timed,mismatch,python3 char/mismatch_probe.py $(BUILD)/signoff/usted/spec/values.csv && \
	  { python3 char/mc_failures.py $(BUILD)/signoff/usted/spec/values.csv; test $$? -le 1; })

clean:
	rm -rf $(BUILD)
