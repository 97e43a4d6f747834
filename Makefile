# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the juniper-tick library
# ---------------------------------------------------------------------------
SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:

PYTHON_EXE   ?= /opt/eda/bin/python3
JOBS         ?= $(shell nproc)
VENV         := .venv
PY           := $(VENV)/bin/python
Z3           := $(VENV)/bin/z3
GEN          := build/gen/jutick-gen
CHAR         := build/gen/jutick-char
RULES        := rules/jutick.toml

# Compiled objects are cached outside build/, which a copy of the project
# rebuilds from nothing, and paths under the project's root are hashed as
# relative ones, so that a copy in another folder compiles only what
# differs.
CCACHE_DIR   ?= $(HOME)/.cache/jutick-ccache
export CCACHE_DIR
export CCACHE_BASEDIR := $(CURDIR)

# ---- cells ------------------------------------------------------------------
CORE_CELLS   := JU_INV_X1 JU_DLY_TDC_X1
TAP_CELLS    := JU_TAP
SPACER_CELLS := JU_FILL1
CELLS        := $(CORE_CELLS) $(TAP_CELLS) $(SPACER_CELLS)

class_of = $(if $(filter $1,$(TAP_CELLS)),welltap,$(if $(filter $1,$(SPACER_CELLS)),spacer,core))

GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef) build/lef/jutick_site.lef
READBACK     := $(CELLS:%=build/cells/%/readback.ok)

# ---- characterisation ---------------------------------------------------------
CORNERS      := typ_1p20V_25C slow_1p08V_125C
KIT_CELLS    := sg13g2_inv_1 sg13g2_buf_1
LIB          := $(CORNERS:%=build/lib/jutick_%.lib)
KIT_LIB      := $(CORNERS:%=build/kitref/kitref_%.lib)
VERILOG      := $(CORE_CELLS:%=build/verilog/%.v)
TYPICAL_LIB  := build/lib/jutick_typ_1p20V_25C.lib

.PHONY: all venv gen cells views search unit pytest readback rebuild-check unit-char char char-check kitref kitref-signoff block block-taps block-sta block-sim tap-fixture signoff check clean

all: cells

# ---- tools ------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gen: $(GEN) $(CHAR)

# One cmake build makes both programs and the unit tests, and relinks only
# what changed, so the stamp, not a program's own time, marks it done.
$(GEN) $(CHAR): build/gen/.built ;

build/gen/.built: CMakeLists.txt $(wildcard src/gen/*.cpp src/gen/*.h src/char/*.cpp src/char/*.h tests/unit/*.cpp tests/unit/*.h)
	if [ -f build/gen/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/gen/CMakeCache.txt; then rm -rf build/gen; fi
	command -v ccache > /dev/null || { echo "ccache is missing (.ci/run installs it)" >&2; exit 1; }
	cmake -S . -B build/gen -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache --log-level=WARNING
	cmake --build build/gen -j $(JOBS)
	touch $@

# ---- cells ------------------------------------------------------------------
cells: $(GDS) $(LEF) $(READBACK)

# a core cell is built by replaying its search record, with the options
# stated beside its schematic where it has them
record_of = $(if $(filter $1,$(CORE_CELLS)),cells/$1/$1.search)
search_option = $(if $(call record_of,$1),--search $(call record_of,$1))
options_of = $(if $(filter $1,$(CORE_CELLS)),$(wildcard cells/$1/$1.options))
options_option = $(if $(call options_of,$1),--options $(call options_of,$1))

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef build/cells/%/shapes.json: cells/$$*/$$*.sp $$(call record_of,$$*) $$(call options_of,$$*) $(RULES) $(GEN) $(VENV)/.done
	$(GEN) cell --rules $(RULES) --z3 $(Z3) --netlist $< --cell $* --class $(call class_of,$*) \
	    $(call search_option,$*) $(call options_option,$*) --out build

build/lef/jutick_site.lef: $(RULES) $(GEN)
	$(GEN) site --rules $(RULES) --out $@

build/cells/%/readback.ok: build/gds/%.gds build/cells/%/shapes.json build/lef/%.lef scripts/readback.py $(RULES)
	$(PYTHON_EXE) scripts/readback.py --rules $(RULES) --gds build/gds/$*.gds \
	    --listing build/cells/$*/shapes.json --lef build/lef/$*.lef
	touch $@

# committed abstracts, Liberty and Verilog, copied from a fresh build
views: $(LEF) $(LIB) $(VERILOG)
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# ---- characterisation, once in CI and never in cells or rebuild-check ----------
# build/char/LIBRARY/CORNER/CELL holds one deck, run as one ngspice process
char: $(LIB) $(VERILOG)

kitref: $(KIT_LIB) $(LIB)
	@for corner in $(CORNERS); do \
	    echo "$$corner:"; \
	    $(CHAR) figures --lib build/lib/jutick_$$corner.lib --cell JU_INV_X1 \
	        --lib build/kitref/kitref_$$corner.lib --cell sg13g2_inv_1 \
	        --lib build/lib/jutick_$$corner.lib --cell JU_DLY_TDC_X1 \
	        --lib build/kitref/kitref_$$corner.lib --cell sg13g2_buf_1; \
	done

# energy, leakage and FO4 of one cell at each corner against a second simulation
SECOND_CASES := JU_INV_X1:typ_1p20V_25C JU_DLY_TDC_X1:slow_1p08V_125C
SECOND_AT    := 10,0

char-check: $(LIB) $(VENV)/.done
	@for case in $(SECOND_CASES); do \
	    cell=$${case%%:*}; corner=$${case##*:}; \
	    $(PY) scripts/char_second.py --setup char/jutick.toml --corner $$corner --cell $$cell \
	        --lib build/lib/jutick_$$corner.lib --netlist build/extracted/$$cell.spice --char $(CHAR) \
	        --at $(SECOND_AT) --out build/char/second/$$cell || exit 1; \
	done

build/extracted/sg13g2_%.spice: signoff/kitref.toml
	signoff extract signoff/kitref.toml sg13g2_$*

build/extracted/%.spice: build/gds/%.gds build/lef/%.lef
	signoff extract signoff/jutick.toml $*

char_library = $(word 1,$(subst /, ,$1))
char_corner  = $(word 2,$(subst /, ,$1))
char_cell    = $(word 3,$(subst /, ,$1))

# Each output depends on the sources that make it, not on the program, so
# that an edit elsewhere leaves the decks alone.
DECK_SOURCES := $(wildcard src/char/config.* src/char/logic.* src/char/deck.* src/char/ngspice.* src/char/tables.* src/char/main.cpp)
LIB_SOURCES  := $(wildcard src/char/liberty.* src/char/tables.h src/char/main.cpp)
VIEW_SOURCES := $(wildcard src/char/views.* src/char/liberty.* src/char/main.cpp)

build/char/%/result.json: build/extracted/$$(call char_cell,$$*).spice char/$$(call char_library,$$*).toml $(DECK_SOURCES) | $(CHAR)
	$(CHAR) run --config char/$(call char_library,$*).toml --corner $(call char_corner,$*) \
	    --cell $(call char_cell,$*) --out build/char/$*

build/lib/jutick_%.lib: $$(foreach cell,$(CORE_CELLS),build/char/jutick/$$*/$$(cell)/result.json) $(LEF) char/jutick.toml $(LIB_SOURCES) | $(CHAR)
	$(CHAR) liberty --config char/jutick.toml --corner $* --results build/char/jutick/$* --out $@

build/kitref/kitref_%.lib: $$(foreach cell,$(KIT_CELLS),build/char/kitref/$$*/$$(cell)/result.json) char/kitref.toml $(LIB_SOURCES) | $(CHAR)
	$(CHAR) liberty --config char/kitref.toml --corner $* --results build/char/kitref/$* --out $@

build/verilog/%.v: cells/$$*/$$*.v $(TYPICAL_LIB) char/jutick.toml $(VIEW_SOURCES) | $(CHAR)
	$(CHAR) verilog --config char/jutick.toml --lib $(TYPICAL_LIB) --cell $* --body $< --out $@

# ---- core block ---------------------------------------------------------------
# build/block/core_fe holds one run of the flow, a step an OpenROAD process
BLOCK        := core_fe
BLOCK_RUN    := build/block/$(BLOCK)
BLOCK_SRC    := block/$(BLOCK)
KIT_TECH     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
TECH_LEF     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP    := $(KIT_TECH)/klayout/tech/sg13g2.map
RCX_typ_1p20V_25C   := $(KIT_TECH)/librelane/openrcx/ihp-sg13g2.nom.magic.rules
RCX_slow_1p08V_125C := $(KIT_TECH)/librelane/openrcx/ihp-sg13g2.max.magic.rules
BLOCK_LEF    := build/lef/jutick_site.lef $(CELLS:%=build/lef/%.lef)

block_env = BLOCK_SETUP=$(BLOCK_RUN)/setup.tcl BLOCK_CONFIG=$(BLOCK_SRC)/config.tcl BLOCK_RUN=$(BLOCK_RUN) \
    BLOCK_NETLIST=$(BLOCK_SRC)/$(BLOCK).v BLOCK_SDC=$(BLOCK_SRC)/$(BLOCK).sdc \
    TECH_LEF=$(TECH_LEF) CELL_LEFS="$(BLOCK_LEF)"

# one step: its log kept, its wall time in times/LABEL (ms)
define block_step
	@mkdir -p $(BLOCK_RUN)/times; start=$$(date +%s%N); \
	$(block_env) $2 openroad -no_init -threads $(JOBS) -exit block/scripts/$1.tcl > $(BLOCK_RUN)/$(or $3,$1).log 2>&1 \
	    || { tail -n 20 $(BLOCK_RUN)/$(or $3,$1).log; echo "block: step $(or $3,$1) failed, log $(BLOCK_RUN)/$(or $3,$1).log" >&2; exit 1; }; \
	echo $$(( ($$(date +%s%N) - start) / 1000000 )) > $(BLOCK_RUN)/times/$(or $3,$1)
endef

BLOCK_TIMES  := floorplan taps pdn place route fill write stream $(CORNERS:%=sta_%)

block: $(BLOCK_RUN)/6_final.gds block-taps block-sta block-sim $(BLOCK_RUN)/second.ok

# each gate of the block alone, for the fault copies
block-taps: $(BLOCK_RUN)/taps.ok
block-sta: $(BLOCK_RUN)/sta.ok
block-sim: $(BLOCK_RUN)/sim.ok

$(BLOCK_RUN)/setup.tcl: $(RULES) scripts/block_setup.py scripts/rulecheck.py | $(VENV)/.done
	mkdir -p $(BLOCK_RUN)
	$(PY) scripts/block_setup.py --rules $(RULES) --out $@

$(BLOCK_RUN)/1_floorplan.odb: $(BLOCK_RUN)/setup.tcl $(BLOCK_SRC)/$(BLOCK).v $(BLOCK_SRC)/config.tcl $(BLOCK_LEF) block/scripts/common.tcl block/scripts/floorplan.tcl
	$(call block_step,floorplan)

$(BLOCK_RUN)/2_taps.odb: $(BLOCK_RUN)/1_floorplan.odb block/scripts/taps.tcl
	$(call block_step,taps)

$(BLOCK_RUN)/3_pdn.odb: $(BLOCK_RUN)/2_taps.odb block/scripts/pdn.tcl
	$(call block_step,pdn)

$(BLOCK_RUN)/4_place.odb: $(BLOCK_RUN)/3_pdn.odb block/scripts/place.tcl
	$(call block_step,place)

$(BLOCK_RUN)/5_route.odb: $(BLOCK_RUN)/4_place.odb block/scripts/route.tcl
	$(call block_step,route)

$(BLOCK_RUN)/6_fill.odb: $(BLOCK_RUN)/5_route.odb block/scripts/fill.tcl
	$(call block_step,fill)

$(BLOCK_RUN)/6_final.odb $(BLOCK_RUN)/6_final.def $(BLOCK_RUN)/6_final.v &: $(BLOCK_RUN)/6_fill.odb block/scripts/write.tcl
	$(call block_step,write)

$(BLOCK_RUN)/6_final.gds: $(BLOCK_RUN)/6_final.def $(GDS) block/scripts/stream.py
	@mkdir -p $(BLOCK_RUN)/times; start=$$(date +%s%N); \
	$(PYTHON_EXE) block/scripts/stream.py --def $< --lef $(TECH_LEF) $(BLOCK_LEF) --map $(LAYER_MAP) \
	    --gds $(GDS) --top $(BLOCK) --out $@; \
	echo $$(( ($$(date +%s%N) - start) / 1000000 )) > $(BLOCK_RUN)/times/stream

# OpenSTA at each corner from the extracted parasitics, then the gate
$(BLOCK_RUN)/sta_%.txt $(BLOCK_RUN)/path_%.txt $(BLOCK_RUN)/6_final_%.spef &: $(BLOCK_RUN)/6_final.odb lib/jutick_%.lib $(BLOCK_SRC)/$(BLOCK).sdc block/scripts/sta.tcl
	$(call block_step,sta,CORNER=$* CORNER_LIB=lib/jutick_$*.lib RCX_RULES=$(RCX_$*),sta_$*)

$(BLOCK_RUN)/sta.ok: $(CORNERS:%=$(BLOCK_RUN)/sta_%.txt) scripts/block_sta.py | $(VENV)/.done
	$(PY) scripts/block_sta.py $(CORNERS:%=$(BLOCK_RUN)/sta_%.txt)
	touch $@

# the check path simulated again at the typical corner
SECOND_CORNER := typ_1p20V_25C

$(BLOCK_RUN)/second.ok: $(BLOCK_RUN)/path_$(SECOND_CORNER).txt $(BLOCK_RUN)/6_final.v $(CORE_CELLS:%=build/extracted/%.spice) \
                        scripts/block_second.py scripts/char_second.py char/jutick.toml | $(VENV)/.done
	$(PY) scripts/block_second.py --setup char/jutick.toml --corner $(SECOND_CORNER) --netlist $(BLOCK_RUN)/6_final.v \
	    --spef $(BLOCK_RUN)/6_final_$(SECOND_CORNER).spef --path $< --cells $(CORE_CELLS:%=build/extracted/%.spice) \
	    --lib lib/jutick_$(SECOND_CORNER).lib --sdc $(BLOCK_SRC)/$(BLOCK).sdc --out $(BLOCK_RUN)/second
	touch $@

# gate-level simulation of the routed netlist with the cells' Verilog models
$(BLOCK_RUN)/sim.ok: $(BLOCK_RUN)/6_final.v $(BLOCK_SRC)/$(BLOCK)_tb.v $(CORE_CELLS:%=verilog/%.v)
	iverilog -g2012 -gspecify -o $(BLOCK_RUN)/$(BLOCK)_tb $(BLOCK_SRC)/$(BLOCK)_tb.v $< $(CORE_CELLS:%=verilog/%.v)
	vvp -n $(BLOCK_RUN)/$(BLOCK)_tb | tee $(BLOCK_RUN)/sim.log
	grep -q '^PASS' $(BLOCK_RUN)/sim.log
	touch $@

$(BLOCK_RUN)/taps.ok: $(BLOCK_RUN)/6_final.def $(GDS) $(BLOCK_LEF) $(RULES) scripts/tap_distance.py scripts/rulecheck.py | $(VENV)/.done
	$(PY) scripts/tap_distance.py --rules $(RULES) --def $< --lef $(BLOCK_LEF) --gds $(GDS) \
	    --report $(BLOCK_RUN)/taps.txt
	touch $@

# the placed block of the tap-distance tests, written again after a flow change
TAP_FIXTURE := tests/cases/taps/core_fe_placed.def

tap-fixture: $(BLOCK_RUN)/6_fill.odb
	mkdir -p $(dir $(TAP_FIXTURE))
	echo 'read_db $<; write_def $(BLOCK_RUN)/tap_fixture.def' | openroad -no_init -exit > /dev/null
	{ echo '# written by make tap-fixture: rows and components of $< (core_fe placed and filled, with its taps)'; \
	  sed '/^\(SPECIAL\)\?NETS /,/^END \(SPECIAL\)\?NETS/d; /^PINS /,/^END PINS/d' $(BLOCK_RUN)/tap_fixture.def; } > $(TAP_FIXTURE)

# ---- open search, run while a cell is designed, never by CI -------------------
# make search                 every core cell
# make search CELL=NAME       one core cell: cells/NAME/NAME.search
# make search CASE=NAME       a generator case of tests/cases/gen: tests/cases/gen/NAME.search
# make search CASE=all        every generator case that has a record
GEN_CASES    := $(basename $(notdir $(wildcard tests/cases/gen/*.search)))
SEARCH_CASES := $(if $(filter all,$(CASE)),$(GEN_CASES),$(CASE))
SEARCHES     := $(if $(CASE),$(SEARCH_CASES:%=search/case/%),$(addprefix search/,$(or $(CELL),$(CORE_CELLS))))

# One search at a time: each runs up to JOBS z3 processes at once, one for
# each seed of a routing call, so make -j would multiply them.
search:
	$(MAKE) --no-print-directory -j1 $(SEARCHES)

search/case/%: $(GEN) $(VENV)/.done
	netlist=$$(grep -lie '^\.subckt $* ' tests/cases/gen/*.sp) || { echo "search: no file of tests/cases/gen holds case $*" >&2; exit 1; }; \
	[ "$$(wc -w <<< "$$netlist")" = 1 ] || { echo "search: case $* is in more than one file: $$netlist" >&2; exit 1; }; \
	$(GEN) search --rules $(RULES) --z3 $(Z3) --netlist $$netlist --cell $* --jobs $(JOBS) \
	    $(if $(wildcard tests/cases/gen/$*.options),--options tests/cases/gen/$*.options) \
	    --record tests/cases/gen/$*.search --out build

search/%: $(GEN) $(VENV)/.done
	$(if $(filter $*,$(CORE_CELLS)),,$(error search: $* is not a core cell))
	$(GEN) search --rules $(RULES) --z3 $(Z3) --netlist cells/$*/$*.sp --cell $* --jobs $(JOBS) \
	    $(call options_option,$*) --record $(call record_of,$*) --out build

# ---- tests ------------------------------------------------------------------
unit: $(GEN) $(VENV)/.done
	cd build/gen && JUTICK_Z3=$(abspath $(Z3)) PYTHON_EXE=$(PYTHON_EXE) ctest --output-on-failure -j $(JOBS)

# the characteriser's own tests, which a fault copy runs without characterising
unit-char: $(GEN) $(CHAR)
	build/gen/unit_tests "[char]"

pytest: $(GEN) $(CHAR) $(GDS) $(LEF) $(VENV)/.done
	JUTICK_Z3=$(abspath $(Z3)) $(PY) -m pytest -q -p no:cacheprovider tests

readback: $(READBACK)

# every cell again from its schematic, byte for byte
define rebuild_one
	$(GEN) cell --rules $(RULES) --z3 $(Z3) --netlist cells/$1/$1.sp --cell $1 --class $(call class_of,$1) \
	    $(call search_option,$1) $(call options_option,$1) --out build/rebuild > /dev/null
	cmp build/gds/$1.gds build/rebuild/gds/$1.gds
	cmp build/lef/$1.lef build/rebuild/lef/$1.lef

endef

rebuild-check: $(GDS) $(LEF)
	rm -rf build/rebuild
	$(foreach cell,$(CELLS),$(call rebuild_one,$(cell)))

signoff: cells
	signoff run signoff/jutick.toml

kitref-signoff: kitref
	signoff run signoff/kitref.toml

check: all
	@scripts/stage "unit tests" $(MAKE) --no-print-directory unit
	@scripts/stage "python tests" $(MAKE) --no-print-directory pytest
	@echo "---- solver calls ----"; $(PY) scripts/solver_report.py build/cells/*/report.json build/cases/*/cells/*/report.json
	@scripts/stage "rule file" $(PY) scripts/rulecheck.py $(RULES)
	@scripts/stage "central cells" $(MAKE) --no-print-directory readback rebuild-check
	@scripts/stage "core block" $(MAKE) --no-print-directory -j $(JOBS) block
	@echo "---- core block: step times (ms) ----"; \
	    for step in $(BLOCK_TIMES); do time=$$(cat $(BLOCK_RUN)/times/$$step) || exit 1; echo "$$step $$time"; done
	@scripts/stage "characterisation" $(MAKE) --no-print-directory -j $(JOBS) char
	@scripts/stage "characterisation, second answers" $(MAKE) --no-print-directory char-check
	@scripts/stage "kit reference" $(MAKE) --no-print-directory -j $(JOBS) kitref-signoff
	@echo "---- signoff/pending ----"; grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"
	@ccache --zero-stats > /dev/null
	@scripts/stage "signoff run" $(MAKE) --no-print-directory signoff
	@echo "---- compiler cache during the signoff run (fault copies) ----"; ccache --show-stats

clean:
	rm -rf build
