SHELL := /bin/bash
PYTHON ?= python3
export PDK := ihp-sg13g2

CORNERS := tt ss ff
MODES := sta fallback
CORNER ?= tt
MODE ?= sta
FCW ?= 24.3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
VERILOGA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOGA))

.PHONY: all netlist rtl osdi loop loop-full settling check-loop-args check-corner test signoff clean \
	osc divider pfdcp hold-path bias selector outbuf ripple model logic sampler

all: netlist rtl osdi

netlist: $(NETLISTS)

# an unknown symbol or an unlabelled pin leaves a netlist that still simulates
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< > /dev/null
	@if grep -n 'IS MISSING\|\bnet[0-9]\+\b' $@; then echo "$<: missing symbol or unconnected pin"; rm -f $@; exit 1; fi

rtl: build/rtl/logic.vvp

build/rtl/logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s atrova_logic $(RTL)

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

check-loop-args:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then echo "CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)"; exit 2; fi
	@if ! echo " $(MODES) " | grep -q " $(MODE) "; then echo "MODE=$(MODE) is not a mode; use one of: $(MODES)"; exit 2; fi
	@$(PYTHON) -m bench.fcw --mode $(MODE) $(FCW)

check-corner:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then echo "CORNER=$(CORNER) is not a corner; use one of: $(CORNERS)"; exit 2; fi

# the two runs that sign the loop off: the settling run, then ten cycles on transistors
loop: check-loop-args all
	$(PYTHON) -m bench.settling --corner $(CORNER) --mode $(MODE) --fcw $(FCW)
	$(PYTHON) -m bench.loop --corner $(CORNER) --mode $(MODE) --fcw $(FCW)

settling: check-loop-args all
	$(PYTHON) -m bench.settling --corner $(CORNER) --mode $(MODE) --fcw $(FCW)

# block benches at one corner
osc: check-corner all
	$(PYTHON) -m bench.osc --corner $(CORNER)

divider: check-corner all
	$(PYTHON) -m bench.divider --corner $(CORNER)

pfdcp: check-corner all
	$(PYTHON) -m bench.pfdcp spur --corner $(CORNER)

hold-path: check-corner all
	$(PYTHON) -m bench.hold_path --corner $(CORNER)

bias: check-corner all
	$(PYTHON) -m bench.bias --corner $(CORNER)

selector: check-corner all
	$(PYTHON) -m bench.sel_measure selector --corner $(CORNER)

outbuf: check-corner all
	$(PYTHON) -m bench.outbuf --corner $(CORNER)

ripple: check-corner all
	$(PYTHON) -m bench.ripple --corner $(CORNER)

model: check-corner all
	$(PYTHON) -m model.bench --corner $(CORNER)

logic: rtl
	$(PYTHON) -m bench.logic

# the whole 1.5 us settling on transistors: some three CPU hours a corner
loop-full: check-loop-args all
	$(PYTHON) -m bench.loop --corner $(CORNER) --mode $(MODE) --fcw $(FCW) --full --no-model

test: all
	$(PYTHON) -m pytest -q tests
	@echo "pending rows:"; cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

sampler: check-corner all
	$(PYTHON) -m bench.sampler --corner $(CORNER)

clean:
	rm -rf build
