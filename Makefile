# ----------------------------------------------------------------------------
# Makefile  Build, views, tests and sign-off of bitwain
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
CARGO    ?= cargo
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
BITWAIN  := target/release/bitwain
BUILD    := build/bda
MAGIC_RC := build/signoff/bda.extract.bda/cells/bda/rc
CORNERS  := typ slow fast
CONFIGS  := signoff/bda.toml signoff/attenuator.toml

.PHONY: all tool design layout views test guard-ring wide-space tail-match signoff check pending

all: views

# ---- Tool and views -----------------------------------------------------------

tool:
	$(CARGO) build --release --jobs $(JOBS)

# The steps below stop at design, layout or views, so that a planted fault
# rebuilds only what its patch reaches. `bitwain size` keeps the netlist,
# decks and layout while design.toml is unchanged.
design: tool
	$(BITWAIN) size --spec specs/bda_2g4.toml --kit ihp-sg13g2 --out $(BUILD)
	for corner in $(CORNERS); do $(BITWAIN) netlist $(BUILD) --corner $$corner || exit 1; done

layout: design
	$(BITWAIN) gds $(BUILD)

# The BDA is signed off on the stand-in netlist, Magic's extraction with the
# npn13G2 wire resistances and the straps between strips of one net spliced
# in. Old extraction output is removed first, so a step that fails never
# leaves a stale stand-in for signoff to read.
views: layout
	rm -rf build/extracted/bda.spice $(MAGIC_RC) $(BUILD)/bda_extracted.spice
	$(SIGNOFF) extract -D standin= signoff/bda.toml bda
	python3 scripts/standin.py splice --netlist build/extracted/bda.spice \
	    --res-ext $(MAGIC_RC)/flat.res.ext --log $(MAGIC_RC)/extract.log \
	    --reach $(BUILD)/hbt_reach.csv --pairs $(BUILD)/hbt_pairs.csv --out $(BUILD)/bda_extracted.spice
	python3 scripts/standin.py check --netlist build/extracted/bda.spice \
	    --res-ext $(MAGIC_RC)/flat.res.ext --log $(MAGIC_RC)/extract.log \
	    --reach $(BUILD)/hbt_reach.csv --pairs $(BUILD)/hbt_pairs.csv --standin $(BUILD)/bda_extracted.spice
	python3 scripts/standin.py symmetry --netlist $(BUILD)/bda_extracted.spice --report $(BUILD)/route_report.md

# ---- Tests and sign-off ---------------------------------------------------------

# Every test binary is built first, then the binaries run side by side, one
# make job each, because the layout tests spend minutes in one thread.
TESTS := lib $(sort $(basename $(notdir $(wildcard tests/*.rs))))

test:
	$(CARGO) test --release --jobs $(JOBS) --no-run
	$(MAKE) --no-print-directory -k -j $(JOBS) --output-sync=target $(addprefix test-,$(TESTS))

test-lib:
	$(CARGO) test --release --lib --bins -- --test-threads=$(JOBS)

test-%:
	$(CARGO) test --release --test $* -- --test-threads=$(JOBS)

# The check reads no kit technology, so KLAYOUT_PATH is left unset. It must
# find every npn13G2 of the netlist and every dummy of the floorplan.
guard-ring:
	@expect=$$(python3 scripts/hbt_count.py $(BUILD)/bda.spice $(BUILD)/route_report.md) || exit 1; \
	echo "guard-ring: $$expect npn13G2 expected"; \
	env -u KLAYOUT_PATH klayout -zz -r scripts/guard_ring.py -rd gds=$(BUILD)/bda.gds -rd top=bda -rd expect=$$expect

# The kit's DRC deck, which signoff runs, missed a space beside a wide line
# where the other line is wide too (README, section 1). This check of the wide-line space
# rules M1.e, M1.f, Mn.e and Mn.f stands in for them, with the kit's values.
KIT_RULES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

wide-space:
	env -u KLAYOUT_PATH klayout -zz -r scripts/wide_space.py -rd gds=$(BUILD)/bda.gds -rd top=bda -rd rules=$(KIT_RULES)

# The wiring of the bias must not set the tail current: after extraction it
# stays within 2 percent of the schematic's at typ in both directions.
TAIL := build/tail

tail-match:
	@mkdir -p $(TAIL)
	$(SIGNOFF) sim -j $(JOBS) --out $(TAIL)/schematic --schematic signoff/bda.toml op --corner typ --samples 0 > $(TAIL)/schematic.log 2>&1 || { cat $(TAIL)/schematic.log; exit 1; }
	$(SIGNOFF) sim -j $(JOBS) --out $(TAIL)/standin signoff/bda.toml op --corner typ --samples 0 > $(TAIL)/standin.log 2>&1 || { cat $(TAIL)/standin.log; exit 1; }
	python3 scripts/tail_match.py $(TAIL)/schematic.log $(TAIL)/standin.log

# Each configuration must end in SIGNOFF PASS or SIGNOFF OPEN.
signoff:
	@mkdir -p build/check
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); start=$$SECONDS; \
	    $(SIGNOFF) run -j $(JOBS) $$config 2>&1 | tee build/check/$$name.log || status=1; \
	    echo "check: signoff run $$config took $$((SECONDS - start)) s"; \
	    if ! tail -n 1 build/check/$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)\b'; then \
	        echo "check: $$config did not end in SIGNOFF PASS or SIGNOFF OPEN"; status=1; \
	    fi; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

# Every step runs even after one fails, so one run shows all that is wrong.
# Each step's wall time is printed for the CI time budget.
check:
	@status=0; \
	step() { local start=$$SECONDS code; $(MAKE) --no-print-directory $$1; code=$$?; \
	    echo "check: make $$1 took $$((SECONDS - start)) s"; return $$code; }; \
	step all || { echo "check: the views were not built"; status=1; }; \
	step test || { echo "check: cargo test failed"; status=1; }; \
	step guard-ring || { echo "check: the guard-ring check failed"; status=1; }; \
	step wide-space || { echo "check: the wide-line space check failed"; status=1; }; \
	step tail-match || { echo "check: the tail current after extraction is off the schematic's"; status=1; }; \
	step signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "check: FAILED"; else echo "check: passed"; fi; \
	exit $$status
