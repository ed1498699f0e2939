# ---------------------------------------------------------------------------
# Makefile     sample flow and tests of degray
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

JOBS    ?= $(shell nproc)
BUILD   ?= build
RUN     ?= local
CORNER  := tt_025C_1v80
CELLS   := inv_1 buf_1 nand2_1 nor2_1 ebufn_8
SAMPLED := a2bb2o_2 mux4_1 fa_1 o311ai_4 xnor3_1
SAMPLE  := runs/cells/degray_cells.lib
DEGRAY  := $(BUILD)/cmake/degray
PACKAGES := build-essential cmake make ccache libboost-dev libboost-program-options-dev \
            libeigen3-dev libgtest-dev libssl-dev tcllib
LIBRARY := $(BUILD)/$(CORNER)/cells/degray_cells.lib
BLOCK_DIR := $(BUILD)/$(CORNER)/blocks
GRAY_BOX  := pair_block
CI_BLOCKS := ci_block
BLOCKS    := ci_block large_block pulse_block
MAIN_LIB  := degray_blocks_main

# Stage lines of the CI budget. Signoff's copies inherit both variables, so their fault builds
# add their lines to this log and share the compiler cache of the main build.
export DEGRAY_STAGES ?= $(abspath $(BUILD))/stages.txt
export CCACHE_DIR    ?= $(abspath $(BUILD))/ccache

# Paths under the project's own root are taken relative to the build folder, so a copy in another
# folder hits the entries of this one. Each copy sets its own root, and system headers stay
# absolute, since a root of / would make them relative to folders of different depths.
export CCACHE_BASEDIR := $(CURDIR)

# The compiler cache hashes the locale, and signoff gives its copies LANG and LC_CTYPE of
# C.UTF-8 where CI's own shell may set none, so every build runs under one locale.
export LANG        := C.UTF-8
export LC_CTYPE    := C.UTF-8
export LC_MESSAGES := C.UTF-8
export LC_ALL      := C.UTF-8
TIMED := scripts/timed.sh $(DEGRAY_STAGES)
CMAKE_CONFIGURE = cmake -S . -B $(1) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

.PHONY: sample check packages build unit extract cells cells-all fault-cells playback signoff \
        pending report record blocks blocks-all record-blocks fault-blocks steps record-steps \
        gray-box wire-part interface-subject interface-subjects playback-blocks signoff-blocks stages record-gray-box gray-boxes signoff-main playback-main estimate \
        rules record-rules

# ---------------------------------------------------------------------------
# Main job on the sample
# ---------------------------------------------------------------------------

sample: estimate cells-all report playback blocks-all gray-boxes signoff-main playback-main

# Expected CPU minutes and wall time of the main job on JOBS workers, from the runs and CPU time
# of each subject in the committed reports. A subject without a committed figure is named.
estimate:
	@awk -F'|' -v jobs=$(JOBS) ' \
	  FNR == 1 { column = 0 } \
	  /^\| (cell|block) \|/ { for (k = 1; k <= NF; ++k) if ($$k ~ /^ CPU \(s\) $$/) column = k; next } \
	  column && /^\| [a-z0-9_]+ \| (written|left out) \|/ { seconds += $$column; ++subjects } \
	  END { if (subjects == 0) { print "estimate: no committed figure"; exit 1 } \
	        printf "estimate: %d subjects of the committed reports, %.0f CPU minutes, %.0f minutes on %d workers\n", \
	               subjects, seconds / 60, seconds / 60 / jobs, jobs }' \
	  runs/cells/report.md $(wildcard runs/blocks/main.report.md)
	@for block in $(BLOCKS); do grep -qs "^| $$block |" runs/blocks/main.report.md || \
	  echo "estimate: $$block has no committed figure"; done

# Debian packages that are missing are installed, which needs root.
packages:
	@missing=$$(for name in $(PACKAGES); do dpkg -s $$name >/dev/null 2>&1 || echo $$name; done); \
	if [ -n "$$missing" ]; then \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get install -y -q $$missing || { apt-get update -q && apt-get install -y -q $$missing; }; \
	fi

build: packages
	$(call CMAKE_CONFIGURE,$(BUILD)/cmake)
	cmake --build $(BUILD)/cmake -j $(JOBS)

extract:
	signoff extract signoff/cells.toml

# The main job characterises all ten cells.
cells-all: build extract
	$(DEGRAY) cells --cells $(CELLS) $(SAMPLED) -j $(JOBS) --build $(BUILD) --run "$(RUN)"

report:
	cat $(BUILD)/$(CORNER)/cells/report.md

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

# Each stage prints its CPU minutes, and the table of them ends the run, passed or failed.
check:
	@rm -f $(DEGRAY_STAGES)
	@$(TIMED) "build" $(MAKE) --no-print-directory build || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "extraction" $(MAKE) --no-print-directory extract || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "unit tests" $(MAKE) --no-print-directory unit || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "five cells" $(MAKE) --no-print-directory cells report || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "cell playback" $(MAKE) --no-print-directory playback || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "mapping" $(MAKE) --no-print-directory mapping || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "promotion of the larger blocks" $(MAKE) --no-print-directory blocks || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "pair block gray box" $(MAKE) --no-print-directory gray-box || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "gray box playback" $(MAKE) --no-print-directory playback-blocks || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "interface subject" $(MAKE) --no-print-directory interface-subjects || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "signoff/cells.toml" $(MAKE) --no-print-directory signoff || { $(MAKE) -s stages; exit 1; }
	@$(TIMED) "signoff/blocks.toml" $(MAKE) --no-print-directory signoff-blocks || { $(MAKE) -s stages; exit 1; }
	@$(MAKE) -s stages
	@$(MAKE) --no-print-directory pending

# CPU minutes of every stage, each signoff configuration also without its fault builds, and
# the sum on two cores.
stages:
	@echo "CPU minutes of the stages:"
	@cat $(DEGRAY_STAGES)
	@awk '/ CPU min / { for (k = 1; k < NF; ++k) if ($$(k + 1) == "CPU") cpu = $$k; \
	        if ($$0 ~ /^fault build/) { faults[$$3] += cpu; all_faults += cpu } \
	        else { total += cpu; if ($$1 ~ /^signoff\//) whole[$$1] = cpu } } \
	      END { for (name in whole) printf "%-34s %8.2f CPU min without its fault builds\n", name, whole[name] - faults[name]; \
	            printf "%-34s %8.2f CPU min\n", "fault builds", all_faults; \
	            printf "%-34s %8.2f CPU min, %.1f min on two cores\n", "total", total, total / 2 }' $(DEGRAY_STAGES)

# CI characterises CELLS and takes SAMPLED, too costly for its budget, from the main job's
# committed library, which signoff then judges whole.
cells: build extract
	$(DEGRAY) cells --cells $(CELLS) -j $(JOBS) --build $(BUILD) --run "$(RUN)" \
	  --sample $(SAMPLE) --sample-cells $(SAMPLED)

# The build of the ebufn_8 fault in signoff/cells.toml, in signoff's patched copy. The copied
# CMake cache names the original source folder, so the command is built in a folder of its
# own. The result cache keys files by content, so it serves every run of the copy.
fault-cells:
	$(TIMED) "fault build signoff/cells.toml" bash -c '$(call CMAKE_CONFIGURE,$(BUILD)/fault) && \
	  cmake --build $(BUILD)/fault -j $(JOBS) --target degray'
	$(BUILD)/fault/degray cells --cells $(CELLS) -j $(JOBS) --build $(BUILD) --run fault \
	  --sample $(SAMPLE) --sample-cells $(SAMPLED)

# The build of the promotion faults in signoff/blocks.toml, in signoff's patched copy. degray
# block exits 1 when a read-back check of the pair block fails, before any run.
fault-blocks:
	$(TIMED) "fault build signoff/blocks.toml" bash -c '$(call CMAKE_CONFIGURE,$(BUILD)/fault) && \
	  cmake --build $(BUILD)/fault -j $(JOBS) --target degray'
	$(BUILD)/fault/degray block --block tests/cases/blocks/$(GRAY_BOX) --build $(BUILD)/fault \
	  --run fault

# The playback's simulation test runs on the extracted ebufn_8.
unit: build extract
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/cells.toml -v | tee $(BUILD)/signoff_cells.txt

signoff-blocks:
	signoff run signoff/blocks.toml -v | tee $(BUILD)/signoff_blocks.txt

# The accuracy gates may never stand on the pending list.
pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@if grep -E '^[^#[:space:]]*(:reference|degray:unseen|degray:interface|degray:timed-paths|degray:step-test)' signoff/pending; then \
	  echo "an accuracy gate stands on signoff/pending"; exit 1; fi

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

# Each block's core netlist, flat netlist and promoted SPEF, the read-back checks, and OpenSTA
# reading the SPEF on its harness with no warning. CI writes the CI block, the main job every
# block.
define write_blocks
	for block in $(1); do \
	  $(DEGRAY) block --block tests/cases/blocks/$$block --build $(BUILD) --run "$(RUN)" || exit 1; \
	  cmake -DSTA="$$(command -v sta)" -DSCRIPT=tcl/read_spef.tcl \
	    -DSTUB=$(BLOCK_DIR)/$${block}_stub.lib -DHARNESS=$(BLOCK_DIR)/$${block}_harness.v \
	    -DTOP=$${block}_harness -DSPEF=$(BLOCK_DIR)/$$block.spef \
	    -DLOG=$(BLOCK_DIR)/$$block.read_spef.txt -P cmake/read_spef.cmake || exit 1; \
	  cat $(BLOCK_DIR)/$$block.promotion.md; \
	done
endef

# CI also writes the promoted files of every block whose gray box is committed, and each gray
# box's digest must follow from the core netlist just written.
blocks: build extract
	$(call write_blocks,$(BLOCKS))
	@if [ -e runs/blocks/$(MAIN_LIB).lib ]; then \
	  committed=$$(sed -n 's/^ *cell *("\([A-Za-z0-9_]*\)").*/ --block tests\/cases\/blocks\/\1/p' \
	    runs/blocks/$(MAIN_LIB).lib | tr -d '\n'); \
	  [ -n "$$committed" ] || { echo "blocks: runs/blocks/$(MAIN_LIB).lib holds no gray box"; exit 1; }; \
	  $(DEGRAY) block $$committed --build $(BUILD) --digests runs/blocks/digests.txt || exit 1; \
	else echo "blocks: no gray box of the main job is committed in runs/blocks"; fi
	@if [ -e runs/blocks/$(MAIN_LIB).lib ]; then \
	  LIBRARY=runs/blocks/$(MAIN_LIB).lib sta -no_init -exit tcl/read_liberty.tcl \
	    > $(BLOCK_DIR)/$(MAIN_LIB).read_liberty.txt 2>&1; \
	  cat $(BLOCK_DIR)/$(MAIN_LIB).read_liberty.txt; \
	  ! grep -q Warning $(BLOCK_DIR)/$(MAIN_LIB).read_liberty.txt && \
	    tail -n 1 $(BLOCK_DIR)/$(MAIN_LIB).read_liberty.txt | grep -qx 'read_liberty: passed' && \
	    yosys -q -p "read_liberty -lib runs/blocks/$(MAIN_LIB).lib" || \
	    { echo "blocks: OpenSTA or Yosys could not read runs/blocks/$(MAIN_LIB).lib"; exit 1; }; fi

blocks-all: build extract
	$(call write_blocks,$(BLOCKS))

# The CI gray box: the pair block promoted, characterised into degray_blocks.lib and its SPEF
# read by OpenSTA. degray block exits 1 when an arc misses its unseen-point bound.
gray-box: build extract
	$(DEGRAY) block --block tests/cases/blocks/$(GRAY_BOX) --build $(BUILD) --run "$(RUN)" \
	  --characterise -j $(JOBS)
	cmake -DSTA="$$(command -v sta)" -DSCRIPT=tcl/read_spef.tcl \
	  -DSTUB=$(BLOCK_DIR)/$(GRAY_BOX)_stub.lib -DHARNESS=$(BLOCK_DIR)/$(GRAY_BOX)_harness.v \
	  -DTOP=$(GRAY_BOX)_harness -DSPEF=$(BLOCK_DIR)/$(GRAY_BOX).spef \
	  -DLOG=$(BLOCK_DIR)/$(GRAY_BOX).read_spef.txt -P cmake/read_spef.cmake
	cat $(BLOCK_DIR)/degray_blocks/report.md

# OpenSTA's wire part of each physical output of a characterised gray box in one context of its
# block, as make gray-box leaves it. DELAY_CALCULATOR=prima replaces OpenSTA's default.
BLOCK   ?= pair_block
CONTEXT ?= far_load
SPEF    ?= $(BLOCK_DIR)/$(BLOCK).spef

wire-part:
	cmake -DSTA="$$(command -v sta)" -DSCRIPT=tcl/wire_part.tcl \
	  -DLIBRARY=$(BLOCK_DIR)/degray_blocks.lib -DHARNESS=$(BLOCK_DIR)/$(BLOCK)_harness.v \
	  -DTOP=$(BLOCK)_harness -DSPEF=$(SPEF) \
	  -DCONTEXT=tests/cases/blocks/$(BLOCK)/contexts/$(CONTEXT).sdc \
	  -DDELAY_CALCULATOR="$(DELAY_CALCULATOR)" \
	  -DLOG=$(BLOCK_DIR)/$(BLOCK).wire_part.txt -P cmake/wire_part.cmake
	grep '^wire_part: ' $(BLOCK_DIR)/$(BLOCK).wire_part.txt

# OpenSTA's side of the interface comparator on the pair block's gray box, in each of its contexts.
interface-subjects:
	for context in $(basename $(notdir $(wildcard tests/cases/blocks/$(GRAY_BOX)/contexts/*.sdc))); do \
	  $(MAKE) --no-print-directory interface-subject BLOCK=$(GRAY_BOX) CONTEXT=$$context || exit 1; \
	done

# OpenSTA's side of the interface comparator on the gray box of wire-part, with the harness and
# SPEF of the context, whose open physical inputs are inner nodes.
interface-subject:
	cmake -DSTA="$$(command -v sta)" -DSCRIPT=tcl/interface.tcl \
	  -DLIBRARY=$(BLOCK_DIR)/degray_blocks.lib \
	  -DHARNESS=$(BLOCK_DIR)/$(BLOCK).$(CONTEXT)_harness.v -DTOP=$(BLOCK)_harness \
	  -DSPEF=$(BLOCK_DIR)/$(BLOCK).$(CONTEXT).spef \
	  -DCONTEXT=tests/cases/blocks/$(BLOCK)/contexts/$(CONTEXT).sdc \
	  -DDELAY_CALCULATOR="$(DELAY_CALCULATOR)" \
	  -DLOG=$(BLOCK_DIR)/$(BLOCK).$(CONTEXT).interface_subject.txt -P cmake/interface.cmake
	grep '^interface: ' $(BLOCK_DIR)/$(BLOCK).$(CONTEXT).interface_subject.txt

# After make sample, copies each block's promotion report into runs/blocks.
# The main job's gray boxes of the larger blocks, one pool for all of them.
gray-boxes: build extract
	$(DEGRAY) block $(foreach block,$(BLOCKS),--block tests/cases/blocks/$(block)) --build $(BUILD) \
	  --run "$(RUN)" --characterise --library $(MAIN_LIB) -j $(JOBS)
	cat $(BLOCK_DIR)/$(MAIN_LIB)/report.md

signoff-main:
	signoff run signoff/blocks_main.toml -j $(JOBS) -v | tee $(BUILD)/signoff_blocks_main.txt

# The main job's gray boxes with a three-state output, played back from their core netlists, since
# signoff loads a three-state output with the index as external load.
PLAYED := $(filter ci_block large_block,$(BLOCKS))
playback-main:
	$(DEGRAY) playback --library $(BLOCK_DIR)/$(MAIN_LIB).lib --cells $(PLAYED) \
	  $(foreach block,$(PLAYED),--netlist $(block)=$(BLOCK_DIR)/$(block).sp) --part blocks \
	  -j $(JOBS) --build $(BUILD)

record-blocks:
	mkdir -p runs/blocks
	for block in $(BLOCKS); do cp $(BLOCK_DIR)/$$block.promotion.md runs/blocks/; done
	cp $(BLOCK_DIR)/$(MAIN_LIB).lib runs/blocks/$(MAIN_LIB).lib
	cp $(BLOCK_DIR)/$(MAIN_LIB)_digests.txt runs/blocks/digests.txt
	{ sed -n 1p $(BLOCK_DIR)/playback.md; \
	  printf '\nWritten by `degray playback` through `make playback-main`, copied by `make record-blocks`.\n'; \
	  sed 1d $(BLOCK_DIR)/playback.md; } > runs/blocks/main.playback.md
	{ cat $(BLOCK_DIR)/$(MAIN_LIB)/report.md; \
	  printf '\n## 7 Sign-off\n\n`signoff run signoff/blocks_main.toml` judged these gray boxes in the same run.\n'; \
	  if grep -q '^figures:' $(BUILD)/signoff_blocks_main.txt; then \
	    printf 'Its figures line and its last line follow.\n\n'; \
	    grep '^figures:' $(BUILD)/signoff_blocks_main.txt | sed 's/^/    /'; \
	  else printf 'It printed no figures line, and its last line follows.\n\n'; fi; \
	  tail -n 1 $(BUILD)/signoff_blocks_main.txt | sed 's/^/    /'; } > runs/blocks/main.report.md

# After make check, copies the pair block's gray-box report into runs/blocks with the verdict of
# signoff/blocks.toml from the same run.
record-gray-box:
	mkdir -p runs/blocks
	{ cat $(BLOCK_DIR)/degray_blocks/report.md; \
	  printf '\n## 7 Sign-off\n\n`signoff run signoff/blocks.toml` judged this gray box in the same run.\n'; \
	  printf 'Its last line follows.\n\n'; \
	  tail -n 1 $(BUILD)/signoff_blocks.txt | sed 's/^/    /'; } > runs/blocks/report.md

# ---------------------------------------------------------------------------
# Committed sample
# ---------------------------------------------------------------------------

# After make sample and make signoff, copies the main job's library, its digests and its report
# into runs/cells with signoff's verdict.
record:
	mkdir -p runs/cells
	cp $(LIBRARY) runs/cells/degray_cells.lib
	cp $(BUILD)/$(CORNER)/cells/digests.txt runs/cells/digests.txt
	{ cat $(BUILD)/$(CORNER)/cells/report.md; \
	  printf '\n## 5 Sign-off\n\n`signoff run signoff/cells.toml` judged this library in the same run.\n'; \
	  printf 'Its figures line and its last line follow.\n\n'; \
	  grep '^figures:' $(BUILD)/signoff_cells.txt | sed 's/^/    /'; \
	  tail -n 1 $(BUILD)/signoff_cells.txt | sed 's/^/    /'; } > runs/cells/report.md

# ---------------------------------------------------------------------------
# Step study
# ---------------------------------------------------------------------------

# The study behind the step rule of the method datasheet: a one-stage cell, two multi-stage
# cells, a three-state enable and the CI block's core netlist, each against a 0.1 ps reference.
STUDY := inv_1:A:Y:fall buf_1:A:X:rise mux4_1:S0:X:fall ebufn_8:TE_B:Z:rise:enable \
         ci_block:A:Z:rise

steps: build extract
	$(DEGRAY) steps --subject $(STUDY) --block tests/cases/blocks/ci_block -j $(JOBS) \
	  --build $(BUILD) --run "$(RUN)"

# After make steps, copies the study's report into runs/steps.
record-steps:
	mkdir -p runs/steps
	cp $(BUILD)/$(CORNER)/steps/steps.md runs/steps/steps.md

# ---------------------------------------------------------------------------
# Rules study
# ---------------------------------------------------------------------------

# The rules of full tables and check points replayed on the run index of a main job's gray boxes,
# each judged against the library that the job wrote. INDEX and REFERENCE default to the main
# job's files in the build folder.
INDEX     ?= $(BLOCK_DIR)/$(MAIN_LIB)/runs.csv
REFERENCE ?= $(BLOCK_DIR)/$(MAIN_LIB).lib
STUDIED   ?= ci_block pulse_block

rules: build extract
	$(DEGRAY) rules --index $(INDEX) --reference $(REFERENCE) \
	  $(foreach block,$(STUDIED),--block tests/cases/blocks/$(block)) --build $(BUILD) --run "$(RUN)"
	cat $(BUILD)/$(CORNER)/rules/rules.md

# After make rules, copies the study's report into runs/rules.
record-rules:
	mkdir -p runs/rules
	cp $(BUILD)/$(CORNER)/rules/rules.md runs/rules/rules.md

# ---------------------------------------------------------------------------
# Own checks
# ---------------------------------------------------------------------------

# Degray's own second simulation of the three-state tables, which signoff does not play back.
playback:
	$(DEGRAY) playback --library $(LIBRARY) --cells ebufn_8 -j $(JOBS) --build $(BUILD) \
	  --netlists build/extracted

# The same on the gray box, from the core netlist that it was characterised on.
playback-blocks:
	$(DEGRAY) playback --library $(BLOCK_DIR)/degray_blocks.lib --cells $(GRAY_BOX) \
	  --netlist $(GRAY_BOX)=$(BLOCK_DIR)/$(GRAY_BOX).sp --part blocks -j $(JOBS) --build $(BUILD)

include tcl/mapping.mk
