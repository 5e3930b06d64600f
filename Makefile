# narrowswing-tiler: build the cells' views, run the own checks and both signoff runs.
#   make          build cmlgen, the site and every built cell; print where the views are
#   make test     Rust and Python tests, the removal run, the cells, the template check, the
#                 views in OpenROAD (interop), KLayout and Magic (readers), the benches' tests and
#                 bad inputs, the hand checks, the sharing report, lock, both signoff runs
# Build output stays in build/ and target/; only lef/ (make lef-commit) is committed from it.

# Every cell folder cells/NAME that holds NAME.sym.toml is built (cells/README.md: adding a cell);
# the rest of the library is in signoff/pending.
BUILT_CELLS := $(sort $(foreach f,$(wildcard cells/*/*.sym.toml),$(notdir $(patsubst %/,%,$(dir $(f))))))

# KLayout's Python module runs the own checks: the tools' Python where the machine names one.
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CARGO ?= cargo
SIGNOFF ?= signoff

CMLGEN := target/release/cmlgen
SITE_LEF := build/lef/cml_site.lef
CELL_GDS := $(BUILT_CELLS:%=build/gds/%.gds)
CELL_LEF := $(BUILT_CELLS:%=build/lef/%.lef)
CELL_SYM := $(foreach c,$(BUILT_CELLS),cells/$(c)/$(c).sym.toml)

# The steps of `make test`, in order. A signoff run that ends OPEN passes; FAIL or ERROR fails,
# and the other signoff run still goes, so that both verdicts are printed.
TEST_STEPS := test-rust test-checks test-removal cells check-template test-interop test-readers \
              test-benches test-bench-cases bench-sims test-hand check-sharing \
              lock signoff-cml signoff-chain16

.PHONY: all cells check-template check-klayout test test-rust test-checks test-removal \
        test-interop test-readers test-benches test-bench-cases bench-sims test-hand check-sharing \
        sharing-report lock signoff-cml signoff-chain16 pending lef-commit clean FORCE
.DEFAULT_GOAL := all

all: cells
	@echo "cmlgen:        $(CMLGEN)"
	@echo "site LEF:      $(SITE_LEF)"
	@for c in $(BUILT_CELLS); do echo "$$c:$$(printf '%*s' $$((14 - $${#c})) '')build/gds/$$c.gds build/lef/$$c.lef"; done
	@echo "not built yet: the cells, macros and benches in signoff/pending"

cells: $(SITE_LEF) $(CELL_GDS) $(CELL_LEF)

# Step: the generator. Cargo is asked every time; it touches the binary only when a source changed,
# so the cells below are redrawn only then.
$(CMLGEN): FORCE
	$(CARGO) build --release --locked

# Step: the site, from the template.
$(SITE_LEF): $(CMLGEN) tech/template.toml
	$(CMLGEN) site

# Step: each cell's GDS and LEF, from its symbolic cell held to its CDL, and the template (one run
# writes both).
# A rule a cell, since a pattern's prerequisite takes its stem only once (cells/%/%.sym.toml).
define cell_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).sym.toml cells/$(1)/$(1).cdl tech/template.toml $(CMLGEN)
	$(CMLGEN) cell cells/$(1)
endef
$(foreach c,$(BUILT_CELLS),$(eval $(call cell_rule,$(c))))

# Step: the template check over every built cell (the architecture, section 5). Each LEF takes its
# own --lef; a stale view of a cell no longer built is not judged. Each symbolic cell says which
# rails its cell ends (det_load: VDET, design review DR4).
check-template: cells check-klayout
	$(PYTHON) checks/template.py $(addprefix --lef ,$(SITE_LEF) $(CELL_LEF)) \
	  $(addprefix --sym ,$(CELL_SYM)) $(CELL_GDS)

check-klayout:
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || { \
	  echo "error: $(PYTHON) cannot import klayout.db, KLayout's Python module, which the own checks need."; \
	  echo "       Install it (python -m pip install klayout) or run make PYTHON=/path/to/python with it."; \
	  exit 1; } >&2

# Step: the OpenROAD interop test (tests/interop/README.md): two abutted rows of the committed
# views, lef/ (the site and every cell), placed, checked and routed in OpenROAD; then the test's
# own tests. It fails when openroad is not on PATH.
INTEROP_CELL_LEF := $(filter-out lef/cml_site.lef,$(wildcard lef/*.lef))
test-interop: cells
	$(PYTHON) tests/interop/run.py --site lef/cml_site.lef $(addprefix --lef ,$(INTEROP_CELL_LEF)) \
	  --work build/interop
	$(PYTHON) -m unittest discover -s tests/interop -t .

# Step: the committed views in KLayout and Magic (tests/readers/lef_readers.py): both readers take
# every file with no error or warning and make of each macro its SIZE; then the test's own tests.
test-readers: check-klayout
	$(PYTHON) tests/readers/lef_readers.py $(sort $(wildcard lef/*.lef))
	$(PYTHON) -m unittest discover -s tests/readers -t .

# Step: Rust unit and integration tests of every crate.
test-rust:
	$(CARGO) test --release --locked

# Step: the own checks' tests (a case past each limit, a garbled input).
test-checks: check-klayout
	$(PYTHON) -m unittest discover -s tests/checks -t .

# Step: the removal run: each check of the template check taken out in turn, on a copy; fails when
# no test notices a removal that signoff/pending does not list as a miss (review:template_removal:).
test-removal: check-klayout
	$(PYTHON) tests/checks/removal.py --known signoff/pending

# Step: the benches' own Python tests (the hand check, the sharing report, the generators).
test-benches:
	$(PYTHON) -m unittest discover -s tests/benches -p 'test_[!b]*.py' -t .

# Step: the benches' bad inputs (tests/cases/benches): each run on the schematic by signoff sim
# must leave its figure missing, or print the case's value, and say why.
test-bench-cases:
	$(PYTHON) -m unittest tests.benches.test_bench_cases

# Step: the detector and sharing benches at each corner on the extracted cells, no samples, for
# the hand check and the sharing report (signoff's own run judges the rows).
bench-sims: cells
	$(SIGNOFF) sim signoff/cml.toml detector --samples 0
	$(SIGNOFF) sim signoff/cml.toml sharing

# Step: the hand checks of the detector and sharing benches (benches/hand/check.py).
test-hand:
	$(PYTHON) benches/hand/check.py --sim build/signoff --work build/hand

# Step: reports/sharing.toml, which the tiler reads, is what the sharing bench gives again.
SHARING_SIM := build/signoff/cml.sim.sharing/spec
build/reports/sharing.toml: FORCE
	@mkdir -p build/reports
	$(PYTHON) benches/sharing_report.py $(SHARING_SIM)/values.csv $(SHARING_SIM)/sharing \
	  "signoff sim signoff/cml.toml sharing" "$$(date -u +%Y-%m-%d)" > $@.part
	mv $@.part $@

check-sharing: build/reports/sharing.toml
	$(PYTHON) benches/sharing_report.py --check reports/sharing.toml $<

# Writes reports/sharing.toml from the last bench-sims run, to be committed.
sharing-report: build/reports/sharing.toml
	cp $< reports/sharing.toml

# Step: the locked limits are the shared ones.
lock:
	$(SIGNOFF) lock

# Step: the two signoff runs. Each log is kept in build/; its last line is the verdict.
# signoff exits 0 on PASS and OPEN, 1 on FAIL, 2 on ERROR.
signoff-cml signoff-chain16: signoff-%:
	@mkdir -p build
	@echo "signoff run signoff/$*.toml > build/signoff-$*.log"
	@$(SIGNOFF) run signoff/$*.toml > build/signoff-$*.log 2>&1; rc=$$?; \
	  echo "signoff/$*.toml: $$(tail -n 1 build/signoff-$*.log)"; \
	  tail -n 1 build/signoff-$*.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' && [ $$rc -eq 0 ]

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Runs every step, timing each (build/test-times.tsv, for reports/ci-time.md). A failing build or
# test step stops the rest; a failing signoff run does not stop the other.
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

# The committed LEF views (lef/) are the built ones; signoff's rebuilt holds them equal.
lef-commit: cells
	@mkdir -p lef
	cp build/lef/*.lef lef/

clean:
	rm -rf build target
