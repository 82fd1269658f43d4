# mongmrc: netlists from the xschem sources, the benches and the tests.
#
#   make                     netlist every xschem cell into build/xschem
#   make ac                  the filter's main bench (ac) at the typical corner
#   make bench BENCH=trim CORNER=ss_hot
#                            one bench at one corner
#   make test                the measurement tests, the whole signoff, the pending list

SHELL := /bin/bash
CONFIG := signoff/mongmrc.toml
CELLS := mongmrc_ota mongmrc_c1bank1 mongmrc_c1bank2 mongmrc_ccbank1 mongmrc_ccbank2 mongmrc_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ac
CORNER ?= tt

.PHONY: all netlists ac bench test tests signoff pending clean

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

clean:
	rm -rf build
