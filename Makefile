CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
KIT := sky130hd

JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

CMAKE_DIR := build/cmake
SMCHAR := $(CMAKE_DIR)/bin/smchar
SMVIEWS := $(CMAKE_DIR)/bin/smviews
SMCEFF := $(CMAKE_DIR)/bin/smceff
CACHE ?= build/cache
FRAG_ROOT ?= build/frag
RUN_ROOT ?= build/run
DECKS := decks/arc.sp decks/pincap.sp decks/tristate.sp decks/outcap.sp decks/receiver.sp
TRISTATE_DECK := decks/tristate_check.sp
LIBRARY_SPEC := cells/library.toml
CELL_LIST := build/cells.mk

# OWN_LIBRARY, TWIN_LIBRARY, OWN_CELLS and TWIN_CELLS, read from the library description
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(CELL_LIST)
endif

CELLS := $(OWN_CELLS) $(TWIN_CELLS)
FRAGMENTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(FRAG_ROOT)/$(corner)/$(cell).csv))
LIBRARY_NAMES := $(foreach corner,$(CORNERS),$(OWN_LIBRARY)__$(corner) $(TWIN_LIBRARY)__$(corner))

# the fixed sample that make check characterises afresh; its libraries take every other cell from lib/
SAMPLE_FRAGMENTS := $(foreach corner,$(CORNERS),$(foreach cell,$(SAMPLE_OWN_$(corner)) $(SAMPLE_TWIN_$(corner)),$(FRAG_ROOT)/$(corner)/$(cell).csv))
LIBRARIES := $(foreach name,$(LIBRARY_NAMES),build/lib/$(name).lib)
COMMITTED := $(foreach name,$(LIBRARY_NAMES),lib/$(name).lib)

# the release: every cell at every corner, with the provenance and the rows that the checks read
RELEASE := build/release
RELEASE_LIBRARIES := $(foreach name,$(LIBRARY_NAMES),$(RELEASE)/lib/$(name).lib)
RELEASE_REPORTS := $(RELEASE)/report/convergence.csv $(RELEASE)/report/kit_median.csv $(RELEASE)/report/refinement.csv
CHARACTERISER := src/char src/deck src/measure src/table src/arcs src/liberty src/tools/smchar.cpp
PROVENANCE_INPUTS := --library $(LIBRARY_SPEC) $(foreach corner,$(CORNERS),--corner $(corner)) --conventions-dir build/conventions \
  $(foreach deck,$(DECKS),--deck $(deck)) $(foreach source,$(CHARACTERISER),--source $(source))

.PHONY: all build conventions frag sample characterise release release-gates provenance lib test convergence tristate \
  pull models models-sample ceff sizing verilog yosys check signoff bench clean
.DELETE_ON_ERROR:

all: characterise

SOURCES := CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.hpp')

build:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j$(JOBS)

# a changed characteriser remakes every fragment; unchanged decks come from the cache. The three tools share
# their libraries, so one cmake call builds them: two calls at once would write the same archives
$(SMCHAR) $(SMVIEWS) $(SMCEFF) &: $(SOURCES)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) --target smchar smviews smceff -j$(JOBS)
	touch $(SMCHAR) $(SMVIEWS) $(SMCEFF)

$(CELL_LIST): $(LIBRARY_SPEC) $(SMCHAR)
	$(SMCHAR) cells --library $(LIBRARY_SPEC) > $@.part
	mv $@.part $@

conventions: $(foreach corner,$(CORNERS),build/conventions/$(corner).json)

build/conventions/%.json: $(LIBRARY_SPEC) $(SMCHAR)
	$(SMCHAR) conventions --kit $(KIT) --corner $* --library $(LIBRARY_SPEC) --out $@

.SECONDEXPANSION:

# one cell at one corner; '+' hands make's jobserver to the pool. An own cell's fragment follows its own
# netlist, so that a change to one cell re-characterises that cell alone
$(FRAG_ROOT)/%.csv: build/conventions/$$(firstword $$(subst /, ,$$*)).json $(LIBRARY_SPEC) $(DECKS) $$(wildcard cells/$$(lastword $$(subst /, ,$$*)).spice) $(SMCHAR) signoff/pending
	+$(SMCHAR) run --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*)) \
	  --conventions $< --library $(LIBRARY_SPEC) --frag-dir $(dir $@) --pending signoff/pending \
	  --cache $(CACHE) --run-root $(RUN_ROOT)/$* --jobs $(JOBS)

frag: $(FRAGMENTS)

sample: $(SAMPLE_FRAGMENTS)

# the release's libraries, from every fragment; each fragment's .stats.json says whether its cell was
# written or left out
define release_rule
$(RELEASE)/lib/$(1)__$(2).lib: build/conventions/$(2).json $(LIBRARY_SPEC) $(foreach cell,$(3),$(FRAG_ROOT)/$(2)/$(cell).csv) $(SMCHAR)
	@mkdir -p $$(dir $$@)
	$(SMCHAR) merge --conventions build/conventions/$(2).json --library $(LIBRARY_SPEC) --library-name $(1)__$(2) --out $$@ \
	  $(foreach cell,$(3),$(FRAG_ROOT)/$(2)/$(cell).csv)
endef

# the libraries that make check judges: the sample's fresh groups, and every other cell as committed
define sample_rule
build/lib/$(1)__$(2).lib: build/conventions/$(2).json $(LIBRARY_SPEC) lib/$(1)__$(2).lib $(foreach cell,$(3),$(FRAG_ROOT)/$(2)/$(cell).csv) $(SMCHAR) signoff/pending
	@mkdir -p $$(dir $$@)
	$(SMCHAR) merge --conventions build/conventions/$(2).json --library $(LIBRARY_SPEC) --library-name $(1)__$(2) --out $$@ \
	  --committed lib/$(1)__$(2).lib --pending signoff/pending $(foreach cell,$(3),$(FRAG_ROOT)/$(2)/$(cell).csv)
endef

# the cell list is read before these rules are made
ifneq ($(OWN_LIBRARY),)
$(foreach corner,$(CORNERS),$(eval $(call release_rule,$(OWN_LIBRARY),$(corner),$(OWN_CELLS))))
$(foreach corner,$(CORNERS),$(eval $(call release_rule,$(TWIN_LIBRARY),$(corner),$(TWIN_CELLS))))
$(foreach corner,$(CORNERS),$(eval $(call sample_rule,$(OWN_LIBRARY),$(corner),$(SAMPLE_OWN_$(corner)))))
$(foreach corner,$(CORNERS),$(eval $(call sample_rule,$(TWIN_LIBRARY),$(corner),$(SAMPLE_TWIN_$(corner)))))
endif

$(RELEASE_REPORTS) &: $(FRAGMENTS) $(SMCHAR)
	@mkdir -p $(RELEASE)/report
	$(SMCHAR) report --convergence $(RELEASE)/report/convergence.csv --kit-median $(RELEASE)/report/kit_median.csv \
	  --refinement $(RELEASE)/report/refinement.csv $(FRAGMENTS)

$(RELEASE)/lib/provenance.csv: $(RELEASE_LIBRARIES) $(RELEASE_REPORTS) $(SMCHAR) $(foreach corner,$(CORNERS),build/conventions/$(corner).json)
	$(SMCHAR) provenance --write $@ $(PROVENANCE_INPUTS) --lib-dir $(RELEASE)/lib \
	  --convergence $(RELEASE)/report/convergence.csv --kit-median $(RELEASE)/report/kit_median.csv \
	  --refinement $(RELEASE)/report/refinement.csv

characterise: $(RELEASE_LIBRARIES) $(RELEASE_REPORTS) $(RELEASE)/lib/provenance.csv

# every reference run and every twin's disable arcs judged in full before lib/ and report/ are replaced
release-gates: characterise
	$(SMCHAR) convergence --pending signoff/pending $(FRAGMENTS:.csv=.convergence.csv)
	$(SMCHAR) pull-check --pending signoff/pending $(foreach corner,$(CORNERS),$(foreach cell,$(TWIN_CELLS),$(FRAG_ROOT)/$(corner)/$(cell).csv))

# a user's ngspice init must not take part, so the release runs with an empty HOME
release:
	rm -rf $(RELEASE)/home
	mkdir -p $(RELEASE)/home
	HOME=$(CURDIR)/$(RELEASE)/home $(MAKE) release-gates
	mkdir -p lib report
	rm -f lib/*.lib lib/provenance.csv
	cp $(RELEASE_LIBRARIES) $(RELEASE)/lib/provenance.csv lib/
	cp $(RELEASE_REPORTS) report/

lib: $(LIBRARIES)

# the committed release against its inputs, without a simulation
provenance: conventions
	$(SMCHAR) provenance --check lib/provenance.csv $(PROVENANCE_INPUTS) --lib-dir lib \
	  --convergence report/convergence.csv --kit-median report/kit_median.csv --refinement report/refinement.csv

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
	cd $(CMAKE_DIR) && SM_JOBS=$(JOBS) ctest --output-on-failure -j$(JOBS)

# the sample's reference runs, written beside its fragments, and the release's rows of every other cell;
# fails when a value moved past the bound
convergence: sample
	$(SMCHAR) convergence --pending signoff/pending --committed report/convergence.csv $(SAMPLE_FRAGMENTS:.csv=.convergence.csv)

# the three-state outputs of each corner's written libraries, simulated again at unseen points;
# libraries without a three-state cell are read and passed over, and a corner with none fails
TRISTATE_REPORTS := $(foreach corner,$(CORNERS),build/tristate/$(corner).csv)
build/tristate/%.csv: build/conventions/%.json $$(filter %__$$*.lib,$(LIBRARIES)) $(LIBRARY_SPEC) $(TRISTATE_DECK) $(SMCHAR) signoff/pending
	+$(SMCHAR) tristate-check --library $(LIBRARY_SPEC) --conventions $< --pending signoff/pending \
	  $(foreach library,$(filter %__$*.lib,$(LIBRARIES)),--liberty $(library)) \
	  --out $@ --cache $(CACHE) --run-root $(RUN_ROOT)/tristate/$* --jobs $(JOBS)

tristate: $(TRISTATE_REPORTS)

# every written combinational arc in ngspice at four points that no fit used, from a deck template of its
# own; the residual centres come from the release's refinement rows and the sample's fresh fragments
PLAYBACK_DECKS := decks/playback.sp decks/playback_tristate.sp
PLAYBACK := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/models/playback/$(corner)/$(cell).csv))
playback_corner = $(word 1,$(subst /, ,$(1)))
playback_cell = $(word 2,$(subst /, ,$(1)))
playback_fresh = $(filter $(FRAG_ROOT)/$(call playback_corner,$(1))/$(call playback_cell,$(1)).csv,$(SAMPLE_FRAGMENTS))
build/models/playback/%.csv: build/conventions/$$(call playback_corner,$$*).json $$(filter %__$$(call playback_corner,$$*).lib,$(LIBRARIES)) \
  report/refinement.csv $$(call playback_fresh,$$*) $(PLAYBACK_DECKS) $(LIBRARY_SPEC) $(SMCHAR)
	@mkdir -p $(dir $@)
	+$(SMCHAR) playback --corner $(call playback_corner,$*) --cell $(call playback_cell,$*) --conventions $< \
	  --library $(LIBRARY_SPEC) $(foreach library,$(filter %__$(call playback_corner,$*).lib,$(LIBRARIES)),--liberty $(library)) \
	  --refinement report/refinement.csv $(foreach fresh,$(call playback_fresh,$*),--refinement $(fresh)) --out $@ \
	  --cache $(CACHE) --run-root $(RUN_ROOT)/playback/$* --jobs $(JOBS)

# two-point and four-point models of every merged library, their errors at grid points and at the playback
build/models/summary.csv: $(LIBRARIES) $(PLAYBACK) $(SMCHAR)
	$(SMCHAR) models --out-dir build/models $(foreach library,$(LIBRARIES),--liberty $(library)) \
	  $(foreach file,$(PLAYBACK),--playback $(file))

models: build/models/summary.csv

# the routed nets of the block as SPEF, OpenSTA's reading of it, and the stage of every routed net by
# effective capacitance at every input slew of its driver's grid, its sinks loaded with their receiver capacitance;
# OpenSTA is compared with the stages whose sinks take their settled pin capacitance, as its own do
SPEFS := $(foreach corner,$(CORNERS),build/views/sampledmacro__$(corner).spef)
CEFF := $(foreach corner,$(CORNERS),build/ceff/$(corner).csv build/ceff/settled_$(corner).csv build/ceff/sta_$(corner).txt)
build/views/sampledmacro__%.spef build/views/sampledmacro__%.totals.csv: macro/routes.toml macro/sampledmacro.v $(SMVIEWS)
	@mkdir -p build/views
	$(SMVIEWS) spef --routes macro/routes.toml --verilog macro/sampledmacro.v --corner $* --out build/views/sampledmacro__$*.spef

build/ceff/%.csv: build/views/sampledmacro__%.spef build/lib/$(OWN_LIBRARY)__%.lib $(SMCEFF)
	$(SMCEFF) stages --spef $< --verilog macro/sampledmacro.v --liberty build/lib/$(OWN_LIBRARY)__$*.lib --corner $* --out $@

build/ceff/settled_%.csv: build/views/sampledmacro__%.spef build/lib/$(OWN_LIBRARY)__%.lib $(SMCEFF)
	$(SMCEFF) stages --spef $< --verilog macro/sampledmacro.v --liberty build/lib/$(OWN_LIBRARY)__$*.lib --corner $* \
	  --sink-load settled --out $@

build/ceff/sta_%.txt: build/views/sampledmacro__%.spef build/views/sampledmacro__%.totals.csv build/ceff/settled_%.csv \
  build/lib/$(OWN_LIBRARY)__%.lib src/tools/sta_spef.sh
	src/tools/sta_spef.sh $* $< build/views/sampledmacro__$*.totals.csv build/ceff/settled_$*.csv $@ build/lib/$(OWN_LIBRARY)__$*.lib

ceff: $(CEFF)

.SECONDARY: $(SPEFS) $(SPEFS:.spef=.totals.csv)

# the shielded route's sizing sweep: sm_buf_8 into each candidate of tests/cases/ceff/sizing against direct
# ngspice runs at every corner; reported, not gated, and not part of check
SIZING := $(foreach corner,$(CORNERS),build/ceff/sizing_$(corner).csv)
build/ceff/sizing_%.csv: build/lib/$(OWN_LIBRARY)__%.lib tests/cases/ceff/sizing/candidates.toml decks/sizing.sp macro/routes.toml macro/sampledmacro.v $(SMCEFF)
	+$(SMCEFF) sweep --candidates tests/cases/ceff/sizing/candidates.toml --routes macro/routes.toml --verilog macro/sampledmacro.v \
	  --liberty build/lib/$(OWN_LIBRARY)__$*.lib --corner $* --out $@ --cache $(CACHE) --run-root $(RUN_ROOT)/sizing/$* \
	  --jobs $(JOBS) > $(@:.csv=.txt)
	cat $(@:.csv=.txt)

sizing: $(SIZING)
	src/tools/sizing_choice.sh $(SIZING:.csv=.txt)

# the committed sample of the coefficients file: the whole-range fits of sm_inv_2 at tt, from the release
MODELS_SAMPLE := doc/samples/sm_inv_2__tt_025C_1v80.models.csv
models-sample: $(SMCHAR)
	@mkdir -p build/models_sample $(dir $(MODELS_SAMPLE))
	$(SMCHAR) models --out-dir build/models_sample --liberty lib/$(OWN_LIBRARY)__tt_025C_1v80.lib > /dev/null
	src/tools/models_sample.sh build/models_sample/$(OWN_LIBRARY)__tt_025C_1v80.csv > $(MODELS_SAMPLE)

# the twins' disable arcs against the kit's, which calibrate the pull: a median above 25% fails
# unless a row omitted:three_state_disable:CELL/CORNER leaves the arc out and names its figure
pull: sample
	$(SMCHAR) pull-check --pending signoff/pending --committed report/kit_median.csv \
	  $(foreach corner,$(CORNERS),$(foreach cell,$(SAMPLE_TWIN_$(corner)),$(FRAG_ROOT)/$(corner)/$(cell).csv))

signoff: lib
	signoff run signoff/sampledmacro.toml

# the sample's characterisation comes first, because some tests read its results
check: lib
	$(MAKE) provenance
	$(MAKE) models
	$(MAKE) ceff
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
