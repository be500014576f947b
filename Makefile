PYTHON ?= python3
SPEC ?= specs/vga.toml
BUILD := build/vga
TABLES := build/tables
TABLE_SOURCES := $(addprefix src/gemsize/,tables.py resistors.py table_files.py spice.py spec.py kit.py)
SIZER_SOURCES := $(addprefix src/gemsize/,sizing.py predict.py corner_tables.py netlist.py sizing_file.py) $(TABLE_SOURCES)

.PHONY: all tables vga unit layout merged test check-lookup agree mismatch small-tables table-plots signoff clean

all: tables vga unit layout merged

# TABLES
# One stamp stands for the fifteen tables (five corners of NMOS, PMOS and rppd), because
# gemsize tables builds them in one call.
tables: $(TABLES)/built

$(TABLES)/built: $(SPEC) signoff/vga.limits.toml $(TABLE_SOURCES)
	gemsize tables $(SPEC) --out $(TABLES)
	touch $@

small-tables:
	gemsize tables specs/vga.toml --grid small --corners tt,ss_hot,ff_cold --out tests/cases/tables --runs build/runs/small_tables --devices sg13_lv_nmos,sg13_lv_pmos,rppd

table-plots: tables
	$(PYTHON) -m gemsize.plots $(TABLES) doc/tables

# BLOCK
vga: $(BUILD)/sizing.json

$(BUILD)/sizing.json $(BUILD)/predictions.csv $(BUILD)/vga.spice: $(TABLES)/built $(SPEC) signoff/vga.limits.toml $(SIZER_SOURCES)
	gemsize size $(SPEC) --tables $(TABLES) --out $(BUILD)

# UNIT CELL
unit: $(BUILD)/vga_unit.gds

$(BUILD)/vga_unit.gds $(BUILD)/vga_unit.spice: $(BUILD)/sizing.json $(wildcard src/gemsize/*.py src/gemsize/layout/*.py)
	gemsize unit $(BUILD)/sizing.json --out $(BUILD)

# BLOCK LAYOUT
layout: $(BUILD)/vga.gds

$(BUILD)/vga.gds $(BUILD)/vga_regions.json: $(BUILD)/sizing.json $(wildcard src/gemsize/layout/*.py) src/gemsize/kit.py src/gemsize/sizing_file.py
	gemsize layout $(BUILD)/sizing.json --out $(BUILD)

# LAYOUT PICTURE
# The picture is committed, so its time stamp after a checkout means nothing and it is drawn on every call.
.PHONY: layout-picture

layout-picture: $(BUILD)/vga.gds
	$(PYTHON) -m gemsize.layout.picture $(BUILD)/vga.gds $(BUILD)/vga_regions.json doc/vga_layout.png

# FINGER-MERGED NETLIST
# The block is signed off on this netlist, one line per device, because benches on Magic's one line
# per finger run for minutes.
merged: $(BUILD)/vga_merged.spice

$(BUILD)/vga_merged.spice: $(BUILD)/vga.gds $(BUILD)/vga.spice signoff/vga.toml src/gemsize/merged.py src/gemsize/extracted.py
	signoff extract -D merged= signoff/vga.toml vga
	gemsize merge-fingers build/extracted/vga.spice --out $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check-lookup
	$(MAKE) --no-print-directory agree

check-lookup: tables
	gemsize check-lookup --tables $(TABLES) --pending signoff/pending

agree: vga
	gemsize agree $(SPEC) --tables $(TABLES) --sizing $(BUILD)/sizing.json

mismatch: vga
	gemsize mismatch $(SPEC) --tables $(TABLES) --sizing $(BUILD)/sizing.json

signoff: all
	signoff run signoff/vga.toml

# EXTRACTED BANDWIDTH
.PHONY: postlayout

# Both netlists: the merged one that signoff simulates, and Magic's one line per finger.
postlayout: all
	gemsize postlayout $(SPEC) --sizing $(BUILD)/sizing.json --netlist $(BUILD)/vga_merged.spice --runs build/runs/postlayout_merged
	signoff extract -D merged= signoff/vga.toml vga
	gemsize postlayout $(SPEC) --sizing $(BUILD)/sizing.json --netlist build/extracted/vga.spice --runs build/runs/postlayout_fingers

clean:
	rm -rf build
