# kavsize: build the lpf views from source and sign them off.
#   make          device tables (kavsize char) and their second opinions, the model's checks on
#                 the tables, kavsize size (the sizing rebuilt into build/size/) and its
#                 population check, netlists,
#                 layouts, the sign-off run (the main job, as far as it exists; its rebuilt check
#                 holds sizing/ to build/size/), the gm and M1-lag second opinions, kavsize predict on the
#                 committed sizing
#   make sizing   kavsize size, then its files copied to sizing/ (committed)
#   make test     unit tests, then all of the above
# Needs: xschem, magic, ngspice, signoff, python3 (numpy, matplotlib, pyyaml; pytest for the tests), PDK_ROOT.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
# the Python with the klayout module, for the layout generators' GDS layer check (the machine sets
# PYTHON_EXE; otherwise the first python3 on PATH that imports klayout.db)
PYTHON_EXE ?= $(shell IFS=:; for d in $$PATH; do p="$$d/python3"; [ -x "$$p" ] && "$$p" -c 'import klayout.db' 2>/dev/null && { echo "$$p"; break; }; done)
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the matched unit (gm1, gm2: two-path regulator) and the fast unit (gm3, gm4: folded regulator),
# both drawn by layout/gm_unit.tcl
CELLS := gm_unit_matched gm_unit_fast
# the biquad's common-mode core (schematic only so far): the unit arrays, loads, CMFBs, the
# vcm_int reference and the cap banks; its children are netlisted into its file
CORE := lpf_core
CORE_PARTS := load_v1 load_v2 cmfb cm_ref cap_bank_c1 cap_bank_c2
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/$(CORE).spice
GDS := $(CELLS:%=build/gds/%.gds)
PARAM := sizing/lpf_bridge.param

CHAR_DEVICES := sg13_hv_nmos,sg13_hv_pmos
CHAR_CORNERS := tt,ss,ff

.PHONY: all char charcheck modelcheck size sizespeed sizing netlist gds drawn signoff gmcheck lagcheck predict study unit test pending clean
.DELETE_ON_ERROR:

all:
	$(MAKE) --no-print-directory charcheck
	$(MAKE) --no-print-directory modelcheck
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory sizespeed
	$(MAKE) --no-print-directory drawn
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory gmcheck
	$(MAKE) --no-print-directory lagcheck
	$(MAKE) --no-print-directory predict

# Device tables (gm/ID, triode, Pelgrom) of both 3.3 V devices at three model corners, from batch
# ngspice, side by side up to the cores; written to build/char/ only when every run has passed.
char: build/char/summary.md

KIT_MOS := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*MOShv*.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv*.lib)

build/char/summary.md: kavsize/char.py kavsize/plots.py $(KIT_MOS)
	$(PYTHON) -m kavsize char --dev $(CHAR_DEVICES) --corners $(CHAR_CORNERS)

# Second opinions on the tables: Pelgrom fit against the kit's mismatch parameters, triode gm and
# gds by hand, weak-inversion gm/ID.
charcheck: char
	$(PYTHON) -m kavsize charcheck --tables build/char --corners $(CHAR_CORNERS)

# Second opinions on the sizing model that need the device tables (tests/tables/): the triode
# pair's THD against the design review's measured table, the regulator's offset sigma and the
# gate capacitance against the gm bench's figures.
modelcheck: char
	$(PYTHON) -m pytest -q tests/tables

# kavsize size: the optimiser over the sizing model (the offset study's structure) writes the
# sizing into build/size/. A predicted miss fails unless accepted by name; only the rows that
# stand in signoff/pending (lpf:spec:ROW) are accepted (design review R12). make sizing copies
# the files to sizing/, where the schematics, layouts and kavsize predict read them; the
# sign-off run's rebuilt check holds sizing/ to build/size/.
SIZE_FILES := lpf_bridge.param lpf_bridge.counts.yaml lpf_bridge.json lpf_arrays.spice lpf_bridge.md lpf_codes.tsv
SIZE_JOBS ?= 2
ACCEPT := $(shell sed -n 's/^lpf:spec:\([a-z0-9_]*\)[[:space:]].*/--accept-miss \1/p' signoff/pending)

size: char
	$(PYTHON) -m kavsize size spec/lpf_bridge.yaml -j $(SIZE_JOBS) $(ACCEPT)

sizing: size
	cp $(SIZE_FILES:%=build/size/%) sizing/

# The optimiser's evaluation of a population at once against each member alone, on the device
# tables: every figure within 1e-9 relative (benchmarks/size_speed.py prints both ways' seconds).
sizespeed: char
	$(PYTHON) benchmarks/size_speed.py --tables build/char

# Second opinion on M1's own lag (design review W2): one ngspice AC run a corner of M1 alone, its
# drain held at the corner's tuned VDS of fc_hi, its lag at fc_hi against the model's w Cgd/gm
# within 20%.
lagcheck: char
	$(PYTHON) -m kavsize lagcheck --param $(PARAM) --tables build/char --out build/kavsize/lagcheck.md

# The sizing model on the committed sizing at every corner of the specification: build/size/
# predict.json and predict.md. Each unit cell's gm is held against the gm bench at tt on the
# schematic (signoff sim, its own folder) and on the extracted views of the whole sign-off run
# (make signoff first), and its offset 3 sigma against that run's 40 Monte Carlo samples of the
# offset bench, at 50 mV and at tt's tuned VDS of both band edges; the common-mode core's fc, Q
# and gain at every corner's code table points against that run's core_ac bench (the core in
# schematic, its units extracted); a figure out of 20% fails.
GM_SCH := build/kavsize/gm_schematic
GM_EXT_LOG := build/signoff/lpf/spec/gm/tt/run.log
OFFSET_RUNS := build/signoff/lpf/spec/gm_offset
CORE_RUNS := build/signoff/lpf/spec/core_ac
COUNTS := sizing/lpf_bridge.counts.yaml

predict: char netlist
	@test -f $(GM_EXT_LOG) || { echo "predict: no $(GM_EXT_LOG): run make signoff first"; exit 1; }
	@test -d $(OFFSET_RUNS) || { echo "predict: no $(OFFSET_RUNS): run make signoff first"; exit 1; }
	@test -d $(CORE_RUNS) || { echo "predict: no $(CORE_RUNS): run make signoff first"; exit 1; }
	signoff sim signoff/lpf.toml gm --schematic --corner tt --samples 0 --out $(GM_SCH)
	$(PYTHON) -m kavsize predict $(PARAM) --counts $(COUNTS) --gm-log schematic=$(GM_SCH)/spec/gm/tt/run.log \
		--gm-log extracted=$(GM_EXT_LOG) --offset-runs extracted=$(OFFSET_RUNS) --core-runs signoff=$(CORE_RUNS)

# The offset study (not in CI; docs/ci-budget.md gives its seconds). First round: the model over
# a sweep of transconductor structures from the hand start point, the schematic Monte Carlo of the
# best of each kind. Second round: kavsize size on each attempt's setup, the Monte Carlo of the
# matched unit at tt's tuned VDS of the committed sizing. Then docs/offset-study.md, generated.
STUDY_JOBS ?= 2
STUDY_BASE := tests/cases/hand_start.param
study: char netlist
	$(PYTHON) -m studies.offset_study -j $(STUDY_JOBS) --param $(STUDY_BASE) --mc build/study/none
	$(PYTHON) -m studies.offset_mc -j $(STUDY_JOBS) --param $(STUDY_BASE)
	$(PYTHON) -m studies.round2 run -j $(STUDY_JOBS)
	$(PYTHON) -m studies.round2_mc -j $(STUDY_JOBS)
	$(PYTHON) -m studies.offset_study --from-json --param $(STUDY_BASE)

netlist: $(NETLISTS)

# xschem netlists a cell as a .subckt (xschem/xschemrc); sizes come from $(PARAM) through
# tcleval([kv NAME]). A failed kv leaves '?' in the netlist, so any '?' or 'tcleval' fails.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(PARAM)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }
	@if grep -n -e '?' -e 'tcleval' $@; then echo "netlist: $@ holds an unresolved size"; rm -f $@; exit 1; fi

# The core's netlist also carries the generated arrays (units and cap banks) of the sizing, which
# its schematic places as primitive symbols; the unit cells themselves come from their own views.
build/netlist/$(CORE).spice: xschem/$(CORE).sch xschem/$(CORE).sym $(CORE_PARTS:%=xschem/%.sch) \
		$(CORE_PARTS:%=xschem/%.sym) xschem/xschemrc $(PARAM) sizing/lpf_arrays.spice
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "netlist: $@ was not written"; exit 1; }
	@if grep -n -e '?' -e 'tcleval' $@; then echo "netlist: $@ holds an unresolved size"; rm -f $@; exit 1; fi
	cat sizing/lpf_arrays.spice >> $@

gds: $(GDS)

build/gds/%.gds: layout/%.tcl layout/gm_unit.tcl layout/lib.tcl $(PARAM)
	@test -n "$(PYTHON_EXE)" || { echo "gds: no Python with the klayout module: set PYTHON_EXE"; exit 1; }
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "gds: $@ was not written"; exit 1; }

# The drawn unit cells against the sizing: each device role's fingers and total W read back from
# the layout (Magic extraction) within 0.5% of sizing/lpf_bridge.param.
drawn: gds
	@for c in $(CELLS); do $(PYTHON) -m kavsize drawn $$c --param $(PARAM) || exit 1; done

# The sign-off run, whole; its verdict is the last line (only SIGNOFF PASS is signed off).
signoff: netlist gds
	signoff run signoff/lpf.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending: open items"
	@grep -v '^#' signoff/pending | grep .

# Second opinion on the extracted gm of both unit cells at vtune = 50 mV (typical corner of the
# run just made).
gmcheck:
	$(PYTHON) -m kavsize gmcheck --log build/signoff/lpf/spec/gm/tt/run.log --param $(PARAM)

unit:
	$(PYTHON) -m pytest -q tests --ignore=tests/tables

test: unit
	$(MAKE) --no-print-directory all

clean:
	rm -rf build
