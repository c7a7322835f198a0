CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
KIT := sky130hd

JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

CMAKE_DIR := build/cmake
SMCHAR := $(CMAKE_DIR)/bin/smchar
SMVIEWS := $(CMAKE_DIR)/bin/smviews
CACHE ?= build/cache
FRAG_ROOT ?= build/frag
RUN_ROOT ?= build/run
DECKS := decks/arc.sp decks/pincap.sp decks/tristate.sp decks/outcap.sp
TRISTATE_DECK := decks/tristate_check.sp
LIBRARY_SPEC := cells/library.toml
CELL_LIST := build/cells.mk

# OWN_LIBRARY, TWIN_LIBRARY, OWN_CELLS and TWIN_CELLS, read from the library description
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(CELL_LIST)
endif

CELLS := $(OWN_CELLS) $(TWIN_CELLS)
FRAGMENTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(FRAG_ROOT)/$(corner)/$(cell).csv))
LIBRARIES := $(foreach corner,$(CORNERS),build/lib/$(OWN_LIBRARY)__$(corner).lib build/lib/$(TWIN_LIBRARY)__$(corner).lib)

.PHONY: all build conventions frag lib test convergence tristate pull verilog yosys check signoff bench clean
.DELETE_ON_ERROR:

all: lib

SOURCES := CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.hpp')

build:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j$(JOBS)

# a changed characteriser remakes every fragment; unchanged decks come from the cache
$(SMCHAR): $(SOURCES)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) --target smchar -j$(JOBS)
	touch $@

$(SMVIEWS): $(SOURCES)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) --target smviews -j$(JOBS)
	touch $@

$(CELL_LIST): $(LIBRARY_SPEC) $(SMCHAR)
	$(SMCHAR) cells --library $(LIBRARY_SPEC) > $@.part
	mv $@.part $@

conventions: $(foreach corner,$(CORNERS),build/conventions/$(corner).json)

build/conventions/%.json: $(LIBRARY_SPEC) $(SMCHAR)
	$(SMCHAR) conventions --kit $(KIT) --corner $* --library $(LIBRARY_SPEC) --out $@

.SECONDEXPANSION:

# one cell at one corner; '+' hands make's jobserver to the pool
$(FRAG_ROOT)/%.csv: build/conventions/$$(firstword $$(subst /, ,$$*)).json $(LIBRARY_SPEC) $(DECKS) $(wildcard cells/*.spice) $(SMCHAR) signoff/pending
	+$(SMCHAR) run --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*)) \
	  --conventions $< --library $(LIBRARY_SPEC) --frag-dir $(dir $@) --pending signoff/pending \
	  --cache $(CACHE) --run-root $(RUN_ROOT)/$* --jobs $(JOBS)

frag: $(FRAGMENTS)

# each fragment's .stats.json says whether its cell was written or left out
define merge_rule
build/lib/$(1)__$(2).lib: build/conventions/$(2).json $(LIBRARY_SPEC) $(foreach cell,$(3),build/frag/$(2)/$(cell).csv) $(SMCHAR)
	$(SMCHAR) merge --conventions build/conventions/$(2).json --library $(LIBRARY_SPEC) --library-name $(1)__$(2) --out $$@ \
	  $(foreach cell,$(3),build/frag/$(2)/$(cell).csv)
endef
# the cell list is read before these rules are made
ifneq ($(OWN_LIBRARY),)
$(foreach corner,$(CORNERS),$(eval $(call merge_rule,$(OWN_LIBRARY),$(corner),$(OWN_CELLS))))
$(foreach corner,$(CORNERS),$(eval $(call merge_rule,$(TWIN_LIBRARY),$(corner),$(TWIN_CELLS))))
endif

lib: $(LIBRARIES)

# the models are committed, and the views test fails when they differ from a fresh run; their specify
# delays come from the committed tt samples, which signoff's rebuilt check holds to the fresh build
VERILOG_SAMPLES := lib/$(OWN_LIBRARY)__tt_025C_1v80.lib lib/$(TWIN_LIBRARY)__tt_025C_1v80.lib
VERILOG_MODELS := $(foreach cell,$(CELLS),verilog/$(cell).v)
$(VERILOG_MODELS) &: $(LIBRARY_SPEC) $(SMVIEWS) $(VERILOG_SAMPLES)
	$(SMVIEWS) verilog --library $(LIBRARY_SPEC) --kit $(KIT) --corner tt_025C_1v80 \
	  $(foreach sample,$(VERILOG_SAMPLES),--liberty $(sample)) --out-dir verilog

verilog: $(VERILOG_MODELS)

# every written library maps the comparator, and one of them holds a refined table of another shape
# than the kit's 7 by 7; summary.txt is written last, only when the library passes
YOSYS_SUMMARIES := $(patsubst build/lib/%.lib,build/yosys/%/summary.txt,$(LIBRARIES))
build/yosys/%/summary.txt: build/lib/%.lib $(VERILOG_MODELS) src/tools/yosys_map.sh src/tools/yosys_map.abc tests/cases/yosys/comparator4.v signoff/pending
	src/tools/yosys_map.sh --out build/yosys --pending signoff/pending $<

yosys: $(YOSYS_SUMMARIES)
	src/tools/yosys_map.sh --shapes $(LIBRARIES)

test: build
	cd $(CMAKE_DIR) && ctest --output-on-failure -j$(JOBS)

# every cell's reference runs, written beside its fragment; fails when a value moved past the bound
convergence: frag
	$(SMCHAR) convergence --pending signoff/pending $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(FRAG_ROOT)/$(corner)/$(cell).convergence.csv))

# the three-state outputs of each corner's written libraries, simulated again at unseen points;
# libraries without a three-state cell are read and passed over, and a corner with none fails
TRISTATE_REPORTS := $(foreach corner,$(CORNERS),build/tristate/$(corner).csv)
build/tristate/%.csv: build/conventions/%.json $$(filter %__$$*.lib,$(LIBRARIES)) $(LIBRARY_SPEC) $(TRISTATE_DECK) $(SMCHAR) signoff/pending
	+$(SMCHAR) tristate-check --library $(LIBRARY_SPEC) --conventions $< --pending signoff/pending \
	  $(foreach library,$(filter %__$*.lib,$(LIBRARIES)),--liberty $(library)) \
	  --out $@ --cache $(CACHE) --run-root $(RUN_ROOT)/tristate/$* --jobs $(JOBS)

tristate: $(TRISTATE_REPORTS)

# the twins' disable arcs against the kit's, which calibrate the pull: a median above 25% fails
# unless a row omitted:three_state_disable:CELL/CORNER leaves the arc out and names its figure
pull: frag
	$(SMCHAR) pull-check --pending signoff/pending $(foreach corner,$(CORNERS),$(foreach cell,$(TWIN_CELLS),$(FRAG_ROOT)/$(corner)/$(cell).csv))

signoff: lib
	signoff run signoff/sampledmacro.toml

# the characterisation comes first, because some tests read its results
check: lib
	$(MAKE) test
	$(MAKE) convergence
	$(MAKE) tristate
	$(MAKE) pull
	$(MAKE) yosys
	$(MAKE) signoff

# a benchmark, not a timed test: a cold cache, then a warm re-run
bench: $(SMCHAR) conventions
	src/tools/bench.sh build/bench

clean:
	rm -rf build
