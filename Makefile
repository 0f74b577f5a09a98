# DNU cell library

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR):$(CURDIR)/build/pylib
export PDK := ihp-sg13g2

CELLS := dnu_tap dnu_inv_1 dnu_celem2_1 dnu_cgcelem2_1 dnu_dlhq_1
LAYOUT := $(filter-out dnu/layout/spacing.py,$(wildcard dnu/layout/*.py))
GDS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(CELLS:%=build/verilog/%.v)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/dnu_site.lef

# ngspice runs at once in the strike runs
WORKERS ?= 2

# characterisation: corners, and ngspice runs at once
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/dnu_%.lib)
CHAR := $(wildcard dnu/char/*.py) dnu/spice.py dnu/nodes.py
CHAR_WORKERS ?= 2
NETLISTS := $(CELLS:%=build/extracted/%.spice)

.PHONY: all gds lef lib verilog views test pytest signoff write hold clean sizing clock-strikes margin place spacing hardening

all: gds lef lib verilog

# Python packages the project imports, where the interpreter lacks them
build/pylib/.installed:
	mkdir -p build/pylib
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir --target build/pylib "klayout>=0.30"
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir --target build/pylib "pytest>=7"
	touch $@

gds: $(GDS)

lef: $(LEF)

build/gds/%.gds: cells/%.py cells/%.spice $(LAYOUT) | build/pylib/.installed
	$(PYTHON) -m dnu.layout.build $< $@

# the latch draws the column order that make place chose
build/gds/dnu_dlhq_1.gds: cells/dnu_dlhq_1.order

build/lef/%.lef: build/gds/%.gds cells/%.spice $(LAYOUT)
	$(PYTHON) -m dnu.layout.lef $< cells/$*.spice $@

build/lef/dnu_site.lef: $(LAYOUT) | build/pylib/.installed
	$(PYTHON) -m dnu.layout.lef --site $@

# netlists with parasitics, as the sign-off extracts them
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/dnu.toml $*

# Liberty of each corner, characterised on the extracted netlists
lib: $(LIBS)

build/lib/dnu_%.lib: $(NETLISTS) $(LEF) $(CHAR) | build/pylib/.installed
	$(PYTHON) -m dnu.char.run --corner $* --workers $(CHAR_WORKERS) --out build/lib

# Verilog views, specify block from the typical Liberty
TYP_LIB ?= build/lib/dnu_typ_1p20V_25C.lib

verilog: $(VERILOG)

build/verilog/%.v: cells/%.v $(TYP_LIB) dnu/char/verilog.py dnu/char/libread.py
	$(PYTHON) -m dnu.char.verilog $< $(TYP_LIB) $@

# search the latch's column orders, fixed seed and count
PLACE_SEED ?= 2
PLACE_TRIES ?= 300
PLACE_ROUTES ?= 8

place: build/pylib/.installed
	$(PYTHON) -m dnu.layout.placer cells/dnu_dlhq_1.py --seed $(PLACE_SEED) --tries $(PLACE_TRIES) --routes $(PLACE_ROUTES) --out cells/dnu_dlhq_1.order

# copy the built views into the committed folders
views: lef lib verilog
	mkdir -p lef lib verilog
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

test: pytest signoff

# the kit's latch for the characteriser's second simulation
KIT_LATCH_NETLIST := build/extracted/sg13g2_dlhq_1.spice

$(KIT_LATCH_NETLIST):
	signoff extract signoff/dnu.toml sg13g2_dlhq_1

pytest: all build/pylib/.installed build/extracted/dnu_cgcelem2_1.spice $(KIT_LATCH_NETLIST)
	$(PYTHON) -m pytest -v -s tests

signoff: all $(KIT_LATCH_NETLIST)
	signoff run signoff/dnu.toml

# hardening bench on the extracted latch at both corners, as the sign-off runs it, then
# strikes at 100 fC and late judging at 45 and 100 fC; the report writes the bench's
# tables into the hardening document
hardening: build/extracted/dnu_dlhq_1.spice $(KIT_LATCH_NETLIST) | build/pylib/.installed
	for corner in $(CORNERS); do \
		$(PYTHON) -m dnu.seu.bench --corner $$corner --workers $(WORKERS) || exit 1; \
		$(PYTHON) -m dnu.seu.bench --corner $$corner --workers $(WORKERS) --charge 100 || exit 1; \
		for charge in 45 100; do \
			$(PYTHON) -m dnu.seu.bench --corner $$corner --workers $(WORKERS) --charge $$charge --judge-after 3 || exit 1; \
		done; \
	done
	$(PYTHON) -m dnu.seu.report

# strike runs on the latch's schematic, outside make test
sizing: build/pylib/.installed
	$(PYTHON) -m dnu.seu.sizing --workers $(WORKERS)

clock-strikes: build/pylib/.installed
	$(PYTHON) -m dnu.seu.clock --workers $(WORKERS)

margin: build/pylib/.installed
	$(PYTHON) -m dnu.seu.margin --workers $(WORKERS)

# drain spacing of the latch's node pairs, nets named by the kit's LVS deck
spacing: build/gds/dnu_dlhq_1.gds | build/pylib/.installed
	$(PYTHON) -m dnu.layout.spacing

# write margin and write time of the latch's schematic, both library corners
write: build/pylib/.installed
	$(PYTHON) -m dnu.seu.write --pulse 1 --jobs 4

# hold time of the clock-gated C-element's floating output, extracted netlist, slow corner
hold: build/extracted/dnu_cgcelem2_1.spice | build/pylib/.installed
	$(PYTHON) -m dnu.char.hold

clean:
	rm -rf build/gds build/lef build/lib build/char build/verilog build/signoff build/extracted build/spacing build/seu
