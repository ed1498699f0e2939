# ---------------------------------------------------------------------------
# Makefile     sample flow and tests of degray
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

JOBS    ?= $(shell nproc)
BUILD   ?= build
RUN     ?= local
CORNER  := tt_025C_1v80
CELLS   := inv_1 buf_1 nand2_1 nor2_1 a2bb2o_2
PROJECT := $(CELLS) mux4_1 fa_1 o311ai_4 xnor3_1 ebufn_8
DEGRAY  := $(BUILD)/cmake/degray
PACKAGES := build-essential cmake make libboost-dev libboost-program-options-dev \
            libeigen3-dev libgtest-dev libssl-dev
LIBRARY := $(BUILD)/$(CORNER)/cells/degray_cells.lib

.PHONY: sample check packages build unit extract cells signoff pending report record

# ---------------------------------------------------------------------------
# Main job on the sample
# ---------------------------------------------------------------------------

sample: cells report

# Debian packages that are missing are installed, which needs root.
packages:
	@missing=$$(for name in $(PACKAGES); do dpkg -s $$name >/dev/null 2>&1 || echo $$name; done); \
	if [ -n "$$missing" ]; then \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get install -y -q $$missing || { apt-get update -q && apt-get install -y -q $$missing; }; \
	fi

build: packages
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

extract:
	signoff extract signoff/cells.toml

cells: build extract
	$(DEGRAY) cells --cells $(CELLS) -j $(JOBS) --build $(BUILD) --run "$(RUN)" \
	  --project $(PROJECT)

report:
	cat $(BUILD)/$(CORNER)/cells/report.md

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

check: unit cells report signoff pending

unit: build
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/cells.toml -v | tee $(BUILD)/signoff_cells.txt

# The accuracy gates may never stand on the pending list.
pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@if grep -E '^[^#[:space:]]*(:reference|degray:unseen|degray:interface|degray:timed-paths|degray:step-test)' signoff/pending; then \
	  echo "an accuracy gate stands on signoff/pending"; exit 1; fi

# ---------------------------------------------------------------------------
# Committed sample
# ---------------------------------------------------------------------------

# After make check, copies the library and the report into runs/cells with signoff's verdict.
record:
	mkdir -p runs/cells
	cp $(LIBRARY) runs/cells/degray_cells.lib
	{ cat $(BUILD)/$(CORNER)/cells/report.md; \
	  printf '\n## 5 Sign-off\n\n`signoff run signoff/cells.toml` judged this library in the same run.\n'; \
	  printf 'Its figures line and its last line follow.\n\n'; \
	  grep '^figures:' $(BUILD)/signoff_cells.txt | sed 's/^/    /'; \
	  tail -n 1 $(BUILD)/signoff_cells.txt | sed 's/^/    /'; } > runs/cells/report.md
