PYTHON ?= python3
CELLS := kurib_core kurib_buffer kurib_bias kurib_shift kurib_switch
CONFIGS := $(CELLS:%=signoff/%.toml) signoff/kurib.toml signoff/kurib_macro.toml
LEAF_GDS := $(CELLS:%=build/gds/%.gds)
GDS := $(LEAF_GDS) build/gds/kurib.gds
EXTRACTED := build/extracted/kurib_core.spice build/extracted/kurib.spice
MODEL := build/kurib.osdi

.PHONY: all run check setup test signoff model layout extract lvs-klayout rules antenna layout-png plots sweeps views gmid gmid-check crossings clean wires wires-check lef lef-check xschem-tb stub

all: check

# whole circuit at the typical corner, lane currents printed
run: setup layout model
	signoff sim signoff/kurib.toml function --corner tt

check: test gmid-check wires-check lef-check stub xschem-tb lvs-klayout rules antenna signoff

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the extracted core and macro are inputs of the stack finders' tests
test: setup extract
	$(PYTHON) -m pytest -q

model: $(MODEL)

$(MODEL): model/kurib.va
	@mkdir -p build
	openvaf $< -o $@

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py | setup
	$(PYTHON) layout/$*.py --out $@

# the macro places the drawn leaves
build/gds/kurib.gds: $(LEAF_GDS)

# wire loads of the drawn routes (cells/kurib_wires.spice) and the macro's LVS copy (layout/kurib.spice)
wires:
	$(PYTHON) scripts/wire_loads.py

# the committed loads and LVS copy must be what the route table gives now
wires-check:
	@mkdir -p build/wires
	$(PYTHON) scripts/wire_loads.py --include build/wires/kurib_wires.spice --bare build/wires/kurib.spice
	diff cells/kurib_wires.spice build/wires/kurib_wires.spice
	diff layout/kurib.spice build/wires/kurib.spice

lef: build/gds/kurib.gds
	$(PYTHON) scripts/lef.py build/gds/kurib.gds --out layout/kurib.lef

# the committed abstract must be what the GDS gives now
lef-check: build/gds/kurib.gds
	@mkdir -p build/views
	$(PYTHON) scripts/lef.py build/gds/kurib.gds --out build/views/kurib.lef
	diff layout/kurib.lef build/views/kurib.lef

# the integrators' xschem testbench, netlisted in batch and run at tt
xschem-tb: setup
	$(PYTHON) scripts/xschem_tb.py

# the Verilog stub as a digital top level reads it
stub:
	@mkdir -p build/views
	yosys -q -p "read_slang cells/kurib.v; hierarchy -top kurib; write_json build/views/kurib.json"

extract: $(EXTRACTED)

build/extracted/kurib_core.spice: build/gds/kurib_core.gds cells/kurib_core.spice
	signoff extract signoff/kurib_core.toml

build/extracted/kurib.spice: build/gds/kurib.gds layout/kurib.spice
	signoff extract signoff/kurib_macro.toml

lvs-klayout: layout
	$(PYTHON) scripts/lvs_klayout.py

# the matched groups that each leaf's layout must tag for the common-centroid measure
GROUPS_kurib_core :=
GROUPS_kurib_buffer := --group input --group cascode --group load
GROUPS_kurib_bias := --group mirror --group mirror_cascode
GROUPS_kurib_shift := --group sink
# the switch is drawn in Metal1 and Metal2 alone, so the upper metals' rules have nothing to measure
GROUPS_kurib_switch := $(foreach rule,M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR,--skip $(rule))
# the two buffers' members share their names in the macro, so centroids are measured in each leaf
GROUPS_kurib := --skip centroid

rules: layout
	@status=0; $(foreach cell,$(CELLS) kurib,echo "== $(cell)"; \
	  $(PYTHON) -m kurib.rules build/gds/$(cell).gds --top $(cell) $(GROUPS_$(cell)) || status=1;) \
	exit $$status

# the kit's antenna deck, which signoff does not run
antenna: layout
	$(PYTHON) scripts/antenna.py $(GDS)

layout-png: layout
	$(PYTHON) scripts/layout_png.py

# once outside CI: the datasheet's plots and figures (doc/plots) from signoff sims at the three
# sign-off corners on the extracted core, two cores at a time, and doc/layout.png redrawn
plots: setup layout extract model layout-png
	$(PYTHON) scripts/plots.py --jobs 2

# once outside CI: the model's long sweeps, results in doc/sweeps and plots in doc/plots
sweeps: setup layout model
	$(PYTHON) scripts/sweeps.py

# once outside CI: every row's worst figure on the schematic, the extracted core and the model (doc/views.md)
views: setup layout extract model
	$(PYTHON) scripts/views.py

signoff: layout model
	@echo "Open items (signoff/pending):"
	@status=0; grep -v '^\s*\(#\|$$\)' signoff/pending || status=$$?; \
	if [ $$status -eq 1 ]; then echo "(none)"; elif [ $$status -ne 0 ]; then exit $$status; fi
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	# the whole circuit again in the three-point mode (MID high)
	signoff run signoff/kurib.toml -D mode=three

gmid: setup
	$(PYTHON) gmid/sweep.py --out gmid/tables

# the committed tables must be what the script makes from the kit now
gmid-check: setup
	$(PYTHON) gmid/sweep.py --out build/gmid
	diff -r gmid/tables build/gmid

# once outside CI: the crossings of the specification's ranges
crossings: layout
	scripts/crossings.sh

clean:
	rm -rf build .pytest_cache
