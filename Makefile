# Thin job control over the ogive command line.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CORNER ?= typ_1p20V_25C
# the six corners for which the kit ships Liberty
CORNERS ?= typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C \
	fast_1p65V_m40C
CELLS ?= sg13g2_nand3_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 \
	sg13g2_inv_8 sg13g2_buf_1
# the cells whose statistics are committed, and the one that `make release-lvf` releases
LVF_CELLS ?= sg13g2_nand3_1
CELL ?= sg13g2_nand3_1
STUDY_CELLS ?= sg13g2_nand3_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1
# the package is taken from this folder, so a patched copy of the project runs its own code
OGIVE := $(BIN)/python -m ogive.cli -j $(JOBS)

.PHONY: all venv test waveform waveform-corners characterize release relib ci-rebuild study ci-study paths \
	chains ci-chains truepaths ci-truepaths variation-report step-study dense training fit-form release-lvf lvf agreement ci-agreement mapping \
	signoff pending drive clean

# main job: the rebuild sample (every cell at typ_1p20V_25C, nand3_1 at slow_1p08V_125C) on
# the committed index and the agreement sample side by side, the open items, then signoff,
# whose faults read their unpatched decks from the cache. A failed rebuild or agreement still
# goes on to signoff, which prints its verdict, and make then fails with the earlier status.
all: venv
	$(MAKE) --no-print-directory -j2 -Oline ci-rebuild ci-agreement; built=$$?; \
		$(MAKE) --no-print-directory pending signoff && exit $$built

$(BIN)/ogive: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

venv: $(BIN)/ogive

test: venv
	$(BIN)/python -m pytest -q tests

waveform: venv
	$(OGIVE) waveform --corner $(CORNER)

# the library edge at the slow and fast corners against the typ shape
waveform-corners: venv
	$(OGIVE) waveform-corners --made-by "make waveform-corners"

characterize: venv
	$(OGIVE) characterize --corner $(CORNER) --cells $(CELLS)

# refined index from scratch at every corner, written into the committed library; one
# corner alone is `make release-CORNER`
release: $(foreach corner,$(CORNERS),release-$(corner))

release-%: venv
	$(OGIVE) characterize --corner $* --cells $(CELLS) --made-by "make release" \
		--combined build/lib/combined
	mkdir -p lib/$* lib/combined doc/results
	cp $(foreach cell,$(CELLS),build/lib/$*/$(cell).lib) lib/$*/
	cp build/lib/combined/$*.lib lib/combined/
	cp build/report/nldm_$*.md doc/results/

# one committed cell written again on its committed index, for a fault that patches the writer
relib: venv
	$(OGIVE) -q characterize --corner $(CORNER) --cells $(CELL) --index-from lib \
		--made-by "make relib CELL=$(CELL)"
	cp build/lib/$(CORNER)/$(CELL).lib lib/$(CORNER)/

# the sample that the main job and CI rebuild and signoff's [[rebuilt]] pairs, measured on the
# committed index only
ci-rebuild: venv
	$(OGIVE) -q characterize --scope tests/cases/ci_scope.toml --index-from lib \
		--made-by "make ci-rebuild"

# transition tables, skew sweeps and rule errors against the committed library
study: venv
	$(OGIVE) mis --corner $(CORNER) --cells $(STUDY_CELLS) --made-by "make study" \
		--figures doc/results
	mkdir -p doc/results
	cp build/report/mis_$(CORNER).md doc/results/

# the CI sample of the study
ci-study: venv
	$(OGIVE) -q mis --scope tests/cases/ci_scope.toml --made-by "make ci-study"

# chains timed by OpenSTA against ngspice, and a design mapped by Yosys onto the library,
# at every corner
paths: chains truepaths

chains: venv
	for corner in $(CORNERS); do $(OGIVE) -q paths --corner $$corner || exit 1; done

# the CI sample of the chains: the default corner, and fast_1p65V_m40C, whose worst path error
# is the largest of the six
ci-chains: venv
	for corner in typ_1p20V_25C fast_1p65V_m40C; do $(OGIVE) -q paths --corner $$corner || exit 1; done

# gcd's longest true paths against ngspice of the whole netlist, gated at typ_1p20V_25C and
# reported at the other corners, each path also alone with its loads switching and held
truepaths: venv
	mkdir -p doc/results
	for corner in $(CORNERS); do \
		$(OGIVE) -q truepaths --corner $$corner --bounds \
			$$( [ $$corner = typ_1p20V_25C ] && echo --gate ) \
			--made-by "make truepaths" || exit 1; \
		cp build/report/truepaths_$$corner.md doc/results/ || exit 1; done

ci-truepaths: venv
	$(OGIVE) -q truepaths --corner typ_1p20V_25C --gate --made-by "make ci-truepaths"

# nand3_1's characteriser dies against the fresh Monte Carlo, and the dense sample set
variation-report: venv
	$(OGIVE) variation-report sg13g2_nand3_1

# the die and shift decks at 1, 2, 4 and 8 times the NLDM step, the same dies and shifts, and
# the coarsest factor that keeps every die within 0.2% and every sigma within 1%
step-study: venv
	$(BIN)/python -m ogive.variation.steps -j $(JOBS) --made-by "make step-study"

# the dense set of nand3_1 A to Y rise: 100 dies and a nominal at 16 x 8 points, and the shift
# decks of sigma_lin at each
dense: venv
	$(OGIVE) -q samples --set dense --shifts --made-by "make dense"
	cp build/report/samples_dense_sg13g2_nand3_1_typ_1p20V_25C.md doc/results/

# the release training grid of nand3_1: 100 dies and a nominal at each of 8 x 4 points, and the
# shift decks of every edge there
training: venv
	$(OGIVE) -q samples --set training --shifts --made-by "make training"

# the fit forms of a mean's shift and of k = sigma_MC / sigma_lin, chosen by cross-validation
# on the dense set from the cache; fails when k's lack of fit passes a third of the sigma bound
fit-form: venv
	$(BIN)/python -m ogive.variation.dense

# statistics of one cell at a corner (training dies, sigma_lin on refined tables, k fitted),
# committed as lib/CORNER/CELL.stats.json, and the corner's LVF library in build/. A cell whose
# tables miss their rule still has its stats and report copied, since they hold the measured
# misses, and make then fails with the release's status.
release-lvf: venv
	rm -f build/lib/$(CORNER)/$(CELL).stats.json build/report/lvf_$(CORNER).md
	$(OGIVE) lvf --corner $(CORNER) --cells $(CELL) --made-by "make release-lvf CELL=$(CELL)"; \
	status=$$?; \
	if [ -f build/lib/$(CORNER)/$(CELL).stats.json ] && [ -f build/report/lvf_$(CORNER).md ]; then \
	  mkdir -p lib/$(CORNER) doc/results && \
	  cp build/lib/$(CORNER)/$(CELL).stats.json lib/$(CORNER)/ && \
	  cp build/report/lvf_$(CORNER).md doc/results/ || exit 1; \
	fi; \
	exit $$status

# the corner's LVF library in build/ written again from the committed stats, simulating nothing
lvf: venv
	$(OGIVE) lvf --corner $(CORNER) --cells $(LVF_CELLS) --stats-from lib

agreement: venv
	$(OGIVE) -q agreement --dies 600 --decks 8 --made-by "make agreement"
	cp build/report/agreement_sg13g2_nand3_1_typ_1p20V_25C.md doc/results/

ci-agreement: venv
	$(OGIVE) -q agreement --scope tests/cases/ci_scope.toml --made-by "make ci-agreement"

mapping: venv
	for corner in $(CORNERS); do \
		$(OGIVE) mapping --corner $$corner --made-by "make mapping" || exit 1; done

signoff:
	signoff run signoff/sg13g2.toml

pending: venv
	$(OGIVE) pending

drive: venv
	$(OGIVE) drive --corner $(CORNER)

clean:
	rm -rf build
