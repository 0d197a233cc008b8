# SOURB

KIT ?= sky130
TCLSH ?= tclsh
KLAYOUT ?= klayout
SOURB = $(TCLSH) bin/sourb
BUILD = build/$(KIT)
GENERATED = $(wildcard $(BUILD)/cells/*.spice)
BENCHES = $(wildcard $(BUILD)/benches/*.sp)

.PHONY: all paper fit gmid size plan layout netlist check check-centroid check-guard-ring check-rotation check-tempco check-samples test signoff commit-generated clean

all: paper fit gmid size netlist layout check

paper:
	$(SOURB) paper

fit:
	$(SOURB) fit $(KIT)

gmid:
	$(SOURB) gmid $(KIT)

size:
	$(SOURB) size $(KIT)

plan:
	$(SOURB) plan $(KIT)

layout: plan
	$(SOURB) layout $(KIT)

netlist:
	$(SOURB) netlist $(KIT)

check: check-centroid check-guard-ring check-rotation check-tempco

check-centroid:
	$(SOURB) centroid $(BUILD)/plan.tcl

check-guard-ring:
	$(KLAYOUT) -b -r rules/$(KIT)_guard_ring.drc -rd input=$(BUILD)/mag/pnp_array.gds \
		-rd report=$(BUILD)/guard_ring.lyrdb

check-rotation:
	$(SOURB) study rotation $(KIT)

# Signoff's continuous res_xhigh_po is flat over temperature, so the tc row is also held with
# the micro-binned resistor, whose tc ngspice applies
check-tempco:
	$(SOURB) check tempco $(KIT)

# Run the tempco bench on the 40 mismatch samples with the micro-binned resistor, for a report
# only and never in all or CI, since it takes about 40 runs of 20 to 30 s
check-samples:
	$(SOURB) check tempco $(KIT) samples

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/bandgap_$(KIT).toml

# Copy the built netlists and benches into cells/KIT/ and benches/KIT/ for a commit, never
# run by all or CI
commit-generated:
	@test -n "$(GENERATED)" || { echo "commit-generated: no netlists in $(BUILD)/cells/, run make netlist first" >&2; exit 1; }
	mkdir -p cells/$(KIT)
	cp $(GENERATED) cells/$(KIT)/
	@if [ -n "$(BENCHES)" ]; then mkdir -p benches/$(KIT) && cp $(BENCHES) benches/$(KIT)/; fi

clean:
	rm -rf build
