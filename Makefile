# ------------------------------------------------------------------
# Makefile   TMA2X2 netlists, layout, tests and sign-off
# ------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CELLS    := gain_cell_t1 gain_cell_t2 bias_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/tma_core.spice
DRAWN    := gain_cell_t1 gain_cell_t2 bias_gen tma_core
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
MODELS   := tma_gain_cell tma_bias
OSDI     := $(MODELS:%=build/model/%.osdi)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

# Parallel runs of the review and crossings targets, kept low on a shared machine
JOBS     ?= 2

.PHONY: all netlists layout model cards pictures test tt review sweep crossings datasheet signoff pending check clean

all: netlists model

# Leaf cells, one xschem run at a time
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# The core's netlist for LVS: the leaf cells and the hand-written core
build/netlist/tma_core.spice: $(CELLS:%=build/netlist/%.spice) spice/tma_core.spice
	{ echo "* tma_core with its leaf cells, joined by make from the files below; do not edit"; \
	  for file in $^; do echo "* $$file"; cat $$file; done; } > $@

# Drawn cells, one Magic run each. Magic can end a failed script with
# exit status 0, so the GDS is removed first and must be there after.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/gain_cell.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# bias_gen draws its replicas with the gain cells' procedures, and its
# rppd resistors get the EXTBlock that Magic leaves out
build/layout/bias_gen.gds: layout/bias_gen.tcl layout/gain_cell.tcl scripts/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@
	klayout -b -r scripts/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

# The core reads the drawn cells' GDS and draws its passives and wires
build/layout/tma_core.gds: layout/tma_core.tcl layout/core_parts.tcl layout/gain_cell.tcl \
		scripts/extblock.py $(CELLS:%=build/layout/%.gds)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@
	klayout -b -r scripts/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

# Behavioural model, compiled for ngspice's OSDI loader
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Model parameter sets at the sign-off corners, committed in model/
CARDS    := tt ss_cold ff_hot

cards: netlists layout model
	signoff sim signoff/tma.toml model -j $(JOBS) --corner tt,ss_cold,ff_hot \
	    --out build/model/cards
	for corner in $(CARDS); do \
	    card=build/model/cards/spec/model/$$corner/model_cells.spice; \
	    test -s $$card || exit 1; \
	    { cat $$card; echo "* Copied into model/ by make cards"; } > model/cells_$$corner.spice; \
	done

# Pictures of the drawn cells for the documents, outside CI
LYP      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON   ?= $(or $(PYTHON_EXE),python3)

pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/render_layout.py
	$(PYTHON) scripts/render_layout.py $< $(LYP) $@

# Tcl tests of the product scripts
test:
	tclsh tests/all.tcl

# Main bench at typical
tt: netlists layout model
	signoff sim signoff/tma.toml function --corner tt

# Review benches, which no row reads
review: netlists layout model
	signoff sim signoff/tma.toml codes   -j $(JOBS) --corner tt,ss_cold,ff_hot
	signoff sim signoff/tma.toml lines   -j $(JOBS) --corner tt
	signoff sim signoff/tma.toml margins -j $(JOBS) --corner tt,ss_cold
	signoff sim signoff/tma.toml gate_resistance -j $(JOBS) --corner tt
	signoff sim signoff/tma.toml twotone -j $(JOBS) --corner tt --samples 0
	signoff sim signoff/tma.toml eye     -j $(JOBS) --corner tt --samples 0

# S-parameters from -40 to 85 C at typical, each trimmed at 27 C
sweep: netlists layout model
	signoff sim signoff/tma.toml sparam -j $(JOBS) --corner tt --samples 0 \
	    --at temp=-40,0,27,55,85

# sparam at the 120 supply, temperature and corner crossings and the
# slower benches at the 48 of the range ends, outside CI
crossings: netlists layout model
	tclsh scripts/crossings.tcl -jobs $(JOBS)

# Datasheet curves in doc/, outside CI. Each signoff sim keeps its
# printout beside its runs, where scripts/datasheet.tcl reads the places
# and netlists. The model bench gives the two-tone curve and the eye
# bench the eye.
SHEET    := build/datasheet
SIM      := signoff sim signoff/tma.toml
CORNERS  := tt,ss_cold,ff_hot
TEMPS    := -40,0,27,55,85
SUPPLIES := 1.14,1.17,1.2,1.23,1.26
SHEET_SIM = set -o pipefail; $(SIM) $(2) --samples 0 -j $(JOBS) \
            --out $(SHEET)/sim/$(1) 2>&1 | tee $(SHEET)/$(1).log

datasheet: netlists layout model
	command -v gnuplot >/dev/null || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	mkdir -p $(SHEET)
	$(call SHEET_SIM,sparam,sparam --corner $(CORNERS))
	$(call SHEET_SIM,noise,noise --corner $(CORNERS))
	$(call SHEET_SIM,codes,codes --corner $(CORNERS))
	$(call SHEET_SIM,temperature,sparam --corner tt --at temp=$(TEMPS))
	$(call SHEET_SIM,supply,sparam --corner tt --at vdd=$(SUPPLIES))
	tclsh scripts/datasheet.tcl sparam group_delay nf codes temperature supply
	$(call SHEET_SIM,model,model --corner tt)
	tclsh scripts/datasheet.tcl twotone
	$(call SHEET_SIM,eye,eye --corner tt)
	tclsh scripts/datasheet.tcl eye

# Whole sign-off on each configuration, held to the release bars, which
# leave no item open
signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config --release"; \
	    signoff run $$config --release || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@if test -s signoff/pending; then cat signoff/pending; else echo "no open item"; fi

check: netlists layout model test signoff pending

clean:
	rm -rf build
