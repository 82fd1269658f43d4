SHELL := /bin/bash
CONFIG := signoff/mongmrc.toml
CELLS := mongmrc_ota mongmrc_c1bank mongmrc_ccbank mongmrc_decoder mongmrc_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= ac
CORNER ?= tt

.PHONY: all netlists ac bench test tests signoff pending readme crossings linearity model-test clean

all: netlists layout

netlists: $(NETLISTS)

# xschem writes one netlist a cell, with its children, as a .subckt. It keeps
# a little state in ~/.xschem, which an empty HOME must be given.
# xschem puts a symbol's template parameters on the .subckt line only when it
# netlists the cell as a child, so for the top cell they are appended here.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }
	@parameters=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' xschem/$*.sym); \
	    if [ -n "$$parameters" ]; then sed -i "s/^\.subckt $* .*/&$$parameters/" $@; fi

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

# The README's test command: the measurement tests, the drawn op-amp's own
# signoff, the whole filter's signoff at every corner, then the list of what
# is still open. Either verdict can fail the run, and the pending list is
# printed either way.
OTA_CONFIG := signoff/mongmrc_ota.toml

test: netlists layout
	tclsh tests/run.tcl
	status=0; signoff run $(OTA_CONFIG) || status=$$?; \
	    signoff run $(CONFIG) || status=$$?; \
	    echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

# MODEL
# The testbench checks the real-number model on an ideal Butterworth filter
# and prints a closing count, which must show no failure.
model-test:
	@mkdir -p build/model
	iverilog -g2012 -s mongmrc_tb -o build/model/mongmrc_tb.vvp model/mongmrc.sv model/mongmrc_tb.sv
	cd build/model && { vvp -n mongmrc_tb.vvp > mongmrc_tb.log 2>&1; status=$$?; cat mongmrc_tb.log; exit $$status; }
	@grep -q '^mongmrc_tb: [0-9]* passed, 0 failed$$' build/model/mongmrc_tb.log || { echo "mongmrc_tb: no passing count"; exit 1; }

# LAYOUT
# Magic gets no terminal input, so a script that stops on a Tcl error exits without a GDS instead of waiting at the prompt.
.PHONY: layout layout-png
PYTHON_EXE ?= python3

layout: build/layout/mongmrc_ota.gds

build/layout/mongmrc_ota.gds: layout/mongmrc_ota.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/mongmrc_ota.tcl < /dev/null > mongmrc_ota.log 2>&1
	@test -s $@ || { grep -i -m 5 error build/layout/mongmrc_ota.log; echo "Magic wrote no $@ (see build/layout/mongmrc_ota.log)"; exit 1; }

layout-png: doc/mongmrc_ota_layout.png

doc/mongmrc_ota_layout.png: build/layout/mongmrc_ota.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# RUNS OUTSIDE CI
# Ten more corners, every corner bench, one run folder a bench and corner.
# The records keep failures too.
EXTRA := extra/mongmrc_extra.toml
CROSSING_BENCHES := trim noise hd3 swing wake loop cmstep
CROSSING_CORNERS := ff_hot_1v62 ss_cold_1v98 ss_cold_rc_low ff_hot_rc_high ss_hot_rc_typical ff_cold_rc_typical \
    tt_cold_rc_high tt_cold_rc_low tt_hot_rc_high tt_hot_rc_low
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench)@%.txt))

crossings: netlists layout
	rm -rf build/crossings && mkdir -p build/crossings
	$(MAKE) -j8 $(CROSSING_RUNS)
	{ echo "# Crossing corners"; echo; \
	  echo "Written by \`make crossings\`: every corner bench at the ten crossings that CI leaves out, with mongmrc_ota simulated from its extracted layout and the other cells from their schematics. Each line is one bench at one crossing, as signoff sim printed it. A failed run is recorded as it failed."; \
	  echo; echo '```'; cat $(CROSSING_RUNS); echo '```'; } > doc/crossings.md

build/crossings/%.txt:
	bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	signoff sim $(EXTRA) $$bench --corner $$corner --out build/crossings/$* 2>&1 | grep -E "^($$bench|row) " > $@ \
	    || echo "$$bench $$corner: no result" > $@

# The model's code table: the model bench at the five corners and the ten
# crossings, then every code pair through the model at each, with three
# mismatch draws at tt. It also writes the model's trim-procedure cases.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot $(CROSSING_CORNERS)
.PHONY: model-table
model-table: netlists layout
	rm -rf build/model_table && mkdir -p build/model_table
	$(MAKE) -j8 $(MODEL_CORNERS:%=build/model_table/%.txt)
	tclsh tcl/model_table.tcl -runs build/model_table -out doc/model_code_table.md -cases tests/cases/trim_tables -jobs 6

build/model_table/%.txt:
	signoff sim $(EXTRA) model --corner $* --out build/model_table/$* > $@ 2>&1 || { tail -5 $@; exit 1; }

# The trim map: the full trim sweep from -20 to 85 C in 15 C steps and at
# 27 C, at four conditions (extra/trim_map.toml), one run folder a point.
# MAP_CONDITIONS and MAP_TEMPS narrow it to fewer points.
MAP := extra/trim_map.toml
MAP_CONDITIONS ?= ss_rc_high_1v62 ff_rc_low_1v98 tt_rc_typical tt_rc_high
MAP_TEMPS ?= -20 -5 10 25 40 55 70 85 27
MAP_POINTS := $(foreach condition,$(MAP_CONDITIONS),$(foreach temp,$(MAP_TEMPS),$(condition)_$(subst -,m,$(temp))c))

.PHONY: trim-map
trim-map: netlists layout
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	rm -rf build/trim_map && mkdir -p build/trim_map
	$(MAKE) -j8 $(MAP_POINTS:%=build/trim_map/%.txt)
	tclsh tcl/trim_map.tcl -config $(MAP) -points "$(MAP_POINTS)" -runs build/trim_map \
	    -out doc/trim_map.md -plot doc/plots/trim_map.png -work build/trim_map/plot

build/trim_map/%.txt:
	signoff sim $(MAP) trim --corner $* --out build/trim_map/$* > $@ 2>&1 || echo "trim $*: signoff sim failed" >> $@

# The largest linear input against frequency, typical corner.
linearity: netlists
	mkdir -p build/extra
	signoff sim $(EXTRA) linearity --corner tt --out build/extra/linearity > build/extra/linearity.txt 2>&1 || true
	{ echo "# Linearity against frequency"; echo; \
	  echo "Written by \`make linearity\` from a run at tt with mongmrc_ota extracted and the other cells from their schematics, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed."; \
	  echo; echo '```'; grep -E "^linearity " build/extra/linearity.txt || echo "linearity tt: no result"; echo '```'; } > doc/linearity.md

# The op-amp sheet for the README. xschem writes SVG in batch and Debian's
# librsvg2-bin turns it into a PNG.
.PHONY: schematic-png
schematic-png: doc/mongmrc_ota_sheet.png

doc/mongmrc_ota_sheet.png: xschem/mongmrc_ota.sch xschem/mongmrc_cmfb.sch xschem/mongmrc_cmfb.sym
	command -v rsvg-convert >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq librsvg2-bin; }
	@mkdir -p build/plots "$(HOME)/.xschem"
	cd xschem && xschem -q -x --rcfile xschemrc --tcl 'set dark_colorscheme 0; set undo_type memory' \
	    --svg --plotfile ../build/plots/mongmrc_ota.svg mongmrc_ota.sch > ../build/plots/mongmrc_ota_svg.log 2>&1
	rsvg-convert -w 1800 -b white build/plots/mongmrc_ota.svg -o $@

# After a whole run: the datasheet's plots in doc/plots, drawn by
# tcl/plots.tcl with gnuplot from Debian's gnuplot-nox. PLOT_RUN is a folder
# of BENCH/CORNER runs, by default those of the last whole signoff run.
PLOT_RUN ?= build/signoff/mongmrc/spec

.PHONY: plots
plots:
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh tcl/plots.tcl -run $(PLOT_RUN) -out doc/plots

# After a whole run: the README's results table from that run's report.
readme:
	tclsh tcl/readme_table.tcl

# After a whole run: doc/trim_table.md from that run's trim rows.
.PHONY: trim-table
trim-table:
	tclsh tcl/trim_table.tcl

clean:
	rm -rf build
