# every cells/NAME holding NAME.sym.toml
BUILT_CELLS := $(sort $(foreach f,$(wildcard cells/*/*.sym.toml),$(notdir $(patsubst %/,%,$(dir $(f))))))

# the own checks need klayout.db
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CARGO ?= cargo
SIGNOFF ?= signoff

CMLGEN := target/release/cmlgen
SITE_LEF := build/lef/cml_site.lef
CELL_GDS := $(BUILT_CELLS:%=build/gds/%.gds)
CELL_LEF := $(BUILT_CELLS:%=build/lef/%.lef)
CELL_SYM := $(foreach c,$(BUILT_CELLS),cells/$(c)/$(c).sym.toml)

# steps of make test, in order
TEST_STEPS := test-rust test-checks test-removal cells check-template check-pairs test-interop test-readers \
              test-benches test-bench-cases extract lib verilog test-char datasheets block test-block \
              check-routed lock signoff-cml \
              signoff-chain16 test-hand check-sharing detection latch-hold

.PHONY: all cells check-template check-pairs check-klayout test test-rust test-checks test-removal \
        test-interop test-readers test-benches test-bench-cases test-hand check-sharing \
        detection detection-report latch-hold sharing-report lock signoff-cml signoff-chain16 pending lef-commit clean FORCE \
        extract lib verilog test-char datasheets lib-commit sampler block test-block check-routed routed-report
.DEFAULT_GOAL := all

all: cells
	@echo "cmlgen:        $(CMLGEN)"
	@echo "site LEF:      $(SITE_LEF)"
	@for c in $(BUILT_CELLS); do echo "$$c:$$(printf '%*s' $$((14 - $${#c})) '')build/gds/$$c.gds build/lef/$$c.lef"; done
	@echo "not built yet: the cells, macros and benches in signoff/pending"

cells: $(SITE_LEF) $(CELL_GDS) $(CELL_LEF)

# cargo is asked every time; it touches the binary only when a source changed, so the cells are
# redrawn only then
$(CMLGEN): FORCE
	$(CARGO) build --release --locked

# site
$(SITE_LEF): $(CMLGEN) tech/template.toml
	$(CMLGEN) site

# one rule a cell: a pattern's prerequisite takes its stem only once (cells/%/%.sym.toml)
define cell_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).sym.toml cells/$(1)/$(1).cdl tech/template.toml $(CMLGEN)
	$(CMLGEN) cell cells/$(1)
endef
$(foreach c,$(BUILT_CELLS),$(eval $(call cell_rule,$(c))))

# template check over the built cells
check-template: cells check-klayout
	$(PYTHON) checks/template.py $(addprefix --lef ,$(SITE_LEF) $(CELL_LEF)) \
	  $(addprefix --sym ,$(CELL_SYM)) $(CELL_GDS)

# pair check over the built cells, against the router's stated limit
check-pairs: cells check-klayout
	$(PYTHON) checks/pairs.py --sym $(CELL_SYM) $(CELL_GDS)

check-klayout:
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || { \
	  echo "error: $(PYTHON) cannot import klayout.db, KLayout's Python module, which the own checks need."; \
	  echo "       Install it (python -m pip install klayout) or run make PYTHON=/path/to/python with it."; \
	  exit 1; } >&2

# extracted netlists, as signoff simulates them
extract: cells
	$(SIGNOFF) extract signoff/cml.toml $(BUILT_CELLS) -j $$(nproc) --out build/signoff/extract

# liberty measured again into build/lib; signoff's rebuilt holds lib/ to it
CORNERS := typ_1p20V_25C slow_1p08V_125C
lib:
	for c in $(CORNERS); do \
	  $(PYTHON) char/characterise.py --corner $$c --out build/lib -j $$(nproc) || exit 1; \
	done

# verilog from the committed liberty; signoff's rebuilt holds verilog/ to it
verilog:
	$(PYTHON) char/verilog.py --out build/verilog

# characteriser, second simulation
test-char:
	$(PYTHON) -m unittest discover -s tests/char -t .

# datasheets from the committed liberty
datasheets:
	$(PYTHON) char/datasheet.py --check

# liberty, verilog, datasheets and pictures to commit
lib-commit: lib cells
	cp build/lib/*.lib lib/
	$(PYTHON) char/verilog.py --out verilog
	$(PYTHON) char/datasheet.py --pictures

# committed views in OpenROAD (tests/interop/README.md)
INTEROP_CELL_LEF := $(filter-out lef/cml_site.lef,$(wildcard lef/*.lef))
test-interop: cells
	$(PYTHON) tests/interop/run.py --site lef/cml_site.lef $(addprefix --lef ,$(INTEROP_CELL_LEF)) \
	  --work build/interop
	$(PYTHON) -m unittest discover -s tests/interop -t .

# committed views in KLayout and Magic
test-readers: check-klayout
	$(PYTHON) tests/readers/lef_readers.py $(sort $(wildcard lef/*.lef))
	$(PYTHON) -m unittest discover -s tests/readers -t .

# rust tests
test-rust:
	$(CARGO) test --release --locked

# own checks' tests
test-checks: check-klayout
	$(PYTHON) -m unittest discover -s tests/checks -t .

# removal run (checks/README.md)
test-removal: check-klayout
	$(PYTHON) tests/checks/removal.py --known signoff/pending

# benches' own tests
test-benches:
	$(PYTHON) -m unittest discover -s tests/benches -p 'test_[!b]*.py' -t .

# benches' bad inputs (tests/cases/benches/README.md)
test-bench-cases:
	$(PYTHON) -m unittest tests.benches.test_bench_cases

# hand checks on the cells' signoff run (benches/hand/README.md)
SPEC_RUNS := build/signoff/cml/spec
test-hand:
	$(PYTHON) benches/hand/check.py --runs $(SPEC_RUNS) --work build/hand

# sharing report, held to the committed one
build/reports/sharing.toml: FORCE
	@mkdir -p build/reports
	$(PYTHON) benches/sharing_report.py $(SPEC_RUNS)/values.csv $(SPEC_RUNS)/sharing \
	  "signoff run signoff/cml.toml" "$$(date -u +%Y-%m-%d)" > $@.part
	mv $@.part $@

check-sharing: build/reports/sharing.toml
	$(PYTHON) benches/sharing_report.py --check reports/sharing.toml $<

# sharing report to commit
sharing-report: build/reports/sharing.toml
	cp $< reports/sharing.toml

# detector at slow and two ff dies, det_load at the ff dies, 30 samples each; the rest from the
# cells' run
DETECTOR_DIES := slow_1p08V_125C,ff_1p08V_125C,ff_1p32V_m40C
DET_LOAD_DIES := ff_1p08V_125C,ff_1p32V_m40C
DETECTION := $(SIGNOFF) sim signoff/detection.toml
build/reports/detection.md: FORCE
	@mkdir -p build/reports
	$(DETECTION) detector --corner $(DETECTOR_DIES) --samples 30 -j $$(nproc) --out build/detection/detector
	$(DETECTION) det_load --corner $(DET_LOAD_DIES) --samples 30 -j $$(nproc) --out build/detection/det_load
	$(PYTHON) benches/detection_report.py --runs detector:$(SPEC_RUNS)=typ_1p20V_25C \
	  --runs detector:build/detection/detector/spec=$(DETECTOR_DIES) \
	  --runs det_load:$(SPEC_RUNS)=typ_1p20V_25C,slow_1p08V_125C \
	  --runs det_load:build/detection/det_load/spec=$(DET_LOAD_DIES) \
	  --named "signoff run signoff/cml.toml" \
	  --named "$(DETECTION) detector --corner $(DETECTOR_DIES) --samples 30" \
	  --named "$(DETECTION) det_load --corner $(DET_LOAD_DIES) --samples 30" \
	  --date "$$(date -u +%Y-%m-%d)" > $@.part
	mv $@.part $@

detection: build/reports/detection.md
	$(PYTHON) benches/detection_report.py --check reports/detection.md $<

# cml_latch's hold at the two ff dies, 10 samples each; typ and slow in the cells' run
LATCH_HOLD_DIES := ff_1p08V_125C,ff_1p32V_m40C
latch-hold:
	$(SIGNOFF) sim signoff/detection.toml latch_hold --corner $(LATCH_HOLD_DIES) --samples 10 -j $$(nproc) \
	  --out build/detection/latch_hold

# detection report to commit
detection-report: build/reports/detection.md
	cp $< reports/detection.md

# the routed block: OpenROAD places and routes blocks/sampler.v from the committed LEF, KLayout
# merges its DEF with the cells' GDS as now drawn
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LIB := lib/cml_typ_1p20V_25C.lib
BLOCK_LEF := $(BUILT_CELLS:%=lef/%.lef)
ROUTED_PAIRS = $(PYTHON) blocks/routed_pairs.py --def build/block/sampler.def --verilog blocks/sampler.v \
  --cells cells
sampler:
	$(PYTHON) blocks/sampler.py --out blocks/sampler.v

block: cells
	$(PYTHON) blocks/sampler.py --check blocks/sampler.v
	$(PYTHON) blocks/flow.py --verilog blocks/sampler.v --site lef/cml_site.lef $(addprefix --lef ,$(BLOCK_LEF)) \
	  --lib $(BLOCK_LIB) --work build/block
	$(PYTHON) blocks/def2gds.py --def build/block/sampler.def --lef $(TECH_LEF) --lef lef/cml_site.lef \
	  $(addprefix --lef ,$(BLOCK_LEF)) $(addprefix --gds ,$(CELL_GDS)) --out build/block/sampler.gds

# the pairs as OpenROAD routed them, held to reports/routed.md
check-routed:
	$(ROUTED_PAIRS) --check reports/routed.md

# the flow's, the merge's and the pair measure's own tests
test-block: check-klayout
	$(PYTHON) -m unittest discover -s tests/blocks -t .

# pair report to commit, from the last make block
routed-report:
	$(ROUTED_PAIRS) --report reports/routed.md --run "make block, $$(date -u +%Y-%m-%d)"

# locked limits
lock:
	$(SIGNOFF) lock

# signoff runs, each log's last line its verdict
signoff-cml signoff-chain16: signoff-%:
	@mkdir -p build
	@echo "signoff run signoff/$*.toml > build/signoff-$*.log"
	@$(SIGNOFF) run signoff/$*.toml > build/signoff-$*.log 2>&1; rc=$$?; \
	  echo "signoff/$*.toml: $$(tail -n 1 build/signoff-$*.log)"; \
	  tail -n 1 build/signoff-$*.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' && [ $$rc -eq 0 ]

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step, timed; a failing signoff run does not stop the other, any other failure stops
# the rest
test:
	@mkdir -p build; rm -f build/test-times.tsv; failed=""; \
	for s in $(TEST_STEPS); do \
	  echo "== make $$s"; t0=$$(date +%s); \
	  $(MAKE) --no-print-directory $$s; rc=$$?; \
	  printf '%s\t%s\n' "$$s" "$$(( $$(date +%s) - t0 ))" >> build/test-times.tsv; \
	  if [ $$rc -ne 0 ]; then \
	    failed="$$failed $$s"; \
	    case $$s in signoff-*) ;; *) break ;; esac; \
	  fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "== step seconds"; cat build/test-times.tsv; \
	for s in cml chain16; do [ -f build/signoff-$$s.log ] && echo "signoff/$$s.toml: $$(tail -n 1 build/signoff-$$s.log)"; done; \
	if [ -n "$$failed" ]; then echo "make test: failed:$$failed"; exit 1; fi; \
	echo "make test: every step passed"

# committed LEF
lef-commit: cells
	@mkdir -p lef
	cp build/lef/*.lef lef/

clean:
	rm -rf build target
