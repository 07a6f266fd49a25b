VENV := build/venv

# the project's own environment, unless PYTHON is given on the command line
ifneq ($(origin PYTHON),command line)
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
endif

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

CELLS := lvs_dummy_pair r2v_conveyor r2v_comparator r2v_buffer r2v ota5
BENCHES := tb_conveyor tb_conveyor_startup tb_read tb_supply tb_freq tb_noise tb_ota5_offset tb_ota5_ac
SOURCES := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

.PHONY: all build install netlists benches layouts kit sizing ringcheck signoff signoff-ota5 parasitics picture datasheet characterise test clean

# both verdicts are printed, r2v's last; make fails if either run fails
all: build ringcheck parasitics
	$(MAKE) --no-print-directory signoff-ota5; status=$$?; $(MAKE) --no-print-directory signoff && exit $$status

build: install kit sizing netlists benches layouts

ifdef SETUP
install: $(SETUP)
else
install:
	$(PYTHON) -m pip install --quiet --no-deps -e .
endif

# the pins are those of pyproject.toml
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(SOURCES)
	@mkdir -p $(@D)
	ARETE_NETLIST=cell $(XSCHEM) -o $(@D) $< > build/netlist/$*.xschem.out 2>&1 || { cat build/netlist/$*.xschem.out; exit 1; }
	@test -s $@

benches: $(BENCHES:%=build/bench/%.spice)

build/bench/%.spice: xschem/%.sch $(SOURCES)
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) $< > build/bench/$*.xschem.out 2>&1 || { cat build/bench/$*.xschem.out; exit 1; }
	@test -s $@

# at most N Magic processes under make -j N, else JOBS=N, else one
layouts: install netlists
	$(PYTHON) -m blocks.r2v.build
	$(PYTHON) -m blocks.ota5.build

kit: install
	$(PYTHON) -m arete.kit --out build/kit/parameters.csv
	$(PYTHON) -m arete.ota5_sizing --characterise --out build/kit/ota5_conductance.csv

# the schematic must hold the sizes that the committed parameter table gives
sizing: kit
	$(PYTHON) -m arete.sizing --table doc/kit_parameters.csv
	$(PYTHON) -m arete.ota5_sizing --table doc/kit_parameters.csv --conductance doc/ota5_conductance.csv

ringcheck: layouts
	$(PYTHON) -m arete.ringcheck --config signoff/r2v.toml --gds-dir build/gds --schematics build/netlist --matches build/match
	$(PYTHON) -m arete.ringcheck --config signoff/ota5.toml --gds-dir build/gds --schematics build/netlist --matches build/match

signoff:
	signoff run signoff/r2v.toml

signoff-ota5:
	signoff run signoff/ota5.toml

# wire on N1 to N4 of the extracted r2v against the floorplan's budget
parasitics: layouts
	signoff extract signoff/r2v.toml r2v
	$(PYTHON) -m arete.parasitics build/extracted/r2v.spice

# the datasheet's plots and table, from the signoff run of make and from make characterise
datasheet: install
	$(PYTHON) doc/datasheet.py --commit $$(git rev-parse --short HEAD)

picture: layouts
	$(PYTHON) doc/layout_picture.py build/gds/r2v.gds r2v doc/r2v_layout.svg

# every bench at every corner, crossing and wire point, outside CI; runs at once from make -j N, else CORES=N,
# else every CPU
characterise: build
	$(PYTHON) -m arete.characterise --config signoff/r2v.toml --out build/characterise

test: $(SETUP)
	$(PYTHON) -m pytest -q
	$(MAKE) all

clean:
	rm -rf build
