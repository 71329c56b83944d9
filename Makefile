# ------------------------------------------------------------------
# Makefile   TMA2X2 netlists, tests and sign-off
# ------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CELLS    := gain_cell_t1 gain_cell_t2 bias_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test tt signoff pending check clean

all: netlists

# Leaf cells, one xschem run at a time
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# Tcl tests of the product scripts
test:
	tclsh tests/all.tcl

# Main bench at typical
tt: netlists
	signoff sim signoff/tma.toml function --corner tt

# Whole sign-off on each configuration
signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: netlists test signoff pending

clean:
	rm -rf build
