# SOURB

KIT ?= sky130
TCLSH ?= tclsh
KLAYOUT ?= klayout
SOURB = $(TCLSH) bin/sourb
BUILD = build/$(KIT)

.PHONY: all paper fit plan layout netlist check check-centroid check-guard-ring test signoff clean

all: paper fit netlist layout check

paper:
	$(SOURB) paper

fit:
	$(SOURB) fit $(KIT)

plan:
	$(SOURB) plan $(KIT)

layout: plan
	$(SOURB) layout $(KIT)

netlist:
	$(SOURB) netlist $(KIT)

check: check-centroid check-guard-ring

check-centroid:
	$(SOURB) centroid $(BUILD)/plan.tcl

check-guard-ring:
	$(KLAYOUT) -b -r rules/$(KIT)_guard_ring.drc -rd input=$(BUILD)/mag/pnp_array.gds \
		-rd report=$(BUILD)/guard_ring.lyrdb

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/bandgap_$(KIT).toml

clean:
	rm -rf build
