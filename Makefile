SHELL := /bin/bash
CONFIG := signoff/mongmrc.toml
CELLS := mongmrc_ota mongmrc_c1bank1 mongmrc_c1bank2 mongmrc_ccbank1 mongmrc_ccbank2 mongmrc_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ac
CORNER ?= tt

.PHONY: all netlists ac bench test tests signoff pending readme crossings linearity clean

all: netlists

netlists: $(NETLISTS)

# xschem writes one netlist a cell, with its children, as a .subckt. It keeps
# a little state in ~/.xschem, which an empty HOME must be given.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

ac: netlists
	signoff sim $(CONFIG) ac --corner tt

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tests:
	tclsh tests/run.tcl

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# The README's test command: the measurement tests, then the whole signoff at
# every corner, then the list of what is still open. The signoff verdict
# decides the exit status, and the pending list is printed either way.
test: netlists
	tclsh tests/run.tcl
	status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

# RUNS OUTSIDE CI
# Six more corners, every corner bench, one corner at a time per bench since
# a bench's runs share a folder. The records keep failures too.
EXTRA := extra/mongmrc_extra.toml
CROSSING_BENCHES := trim noise hd3 swing wake loop
CROSSING_CORNERS := ff_hot_1v62 ss_cold_1v98 ss_cold_rc_low ff_hot_rc_high ss_hot_rc_typical ff_cold_rc_typical

crossings: netlists
	rm -rf build/crossings && mkdir -p build/crossings
	$(MAKE) -j6 $(CROSSING_BENCHES:%=build/crossings/%.txt)
	{ echo "# Crossing corners"; echo; \
	  echo "Written by \`make crossings\` from schematic netlists: every corner bench at the six crossings that CI leaves out. A failed run is recorded as it failed."; \
	  echo; echo '```'; cat $(CROSSING_BENCHES:%=build/crossings/%.txt); echo '```'; } > doc/crossings.md

build/crossings/%.txt:
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(EXTRA) $* --corner $$corner 2>&1 | grep -E "^$* " >> $@ \
	        || echo "$* $$corner: no result" >> $@; \
	done

# The largest linear input against frequency, typical corner.
linearity: netlists
	mkdir -p build/extra
	signoff sim $(EXTRA) linearity --corner tt --out build/extra/linearity > build/extra/linearity.txt 2>&1 || true
	{ echo "# Linearity against frequency"; echo; \
	  echo "Written by \`make linearity\` from a schematic run at tt, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed."; \
	  echo; echo '```'; grep -E "^linearity " build/extra/linearity.txt || echo "linearity tt: no result"; echo '```'; } > doc/linearity.md

# After a whole run: the README's results table from that run's report.
readme:
	tclsh tcl/readme_table.tcl

clean:
	rm -rf build
