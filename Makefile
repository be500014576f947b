PYTHON ?= python3
SPEC ?= specs/vga.toml
BUILD := build/vga
TABLES := build/tables
TABLE_SOURCES := $(addprefix src/gemsize/,tables.py resistors.py table_files.py spice.py spec.py kit.py)
SIZER_SOURCES := $(addprefix src/gemsize/,sizing.py predict.py corner_tables.py netlist.py sizing_file.py) $(TABLE_SOURCES)

.PHONY: all tables vga unit layout fingers rc merged test rules check-lookup agree mismatch small-tables table-plots signoff clean

all: tables vga unit layout merged rc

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

# EXTRACTED NETLISTS
# Magic's netlists of cell vga, one line per finger: capacitance only, and with wire resistance. Both
# come from signoff extract, which always writes build/extracted/vga.spice, so each is copied out.
fingers: $(BUILD)/vga_fingers.spice

$(BUILD)/vga_fingers.spice: $(BUILD)/vga.gds $(BUILD)/vga.spice signoff/vga.toml
	signoff extract -D merged= signoff/vga.toml vga
	cp build/extracted/vga.spice $@

rc: $(BUILD)/vga_rc.spice

$(BUILD)/vga_rc.spice: $(BUILD)/vga.gds $(BUILD)/vga.spice signoff/vga.toml | $(BUILD)/vga_fingers.spice
	signoff extract -D merged= -D parasitics=rc signoff/vga.toml vga
	cp build/extracted/vga.spice $@

# FINGER-MERGED NETLIST
# The block is signed off on this netlist, one line per device, because benches on Magic's one line
# per finger run for minutes.
merged: $(BUILD)/vga_merged.spice

$(BUILD)/vga_merged.spice: $(BUILD)/vga_fingers.spice src/gemsize/merged.py src/gemsize/extracted.py
	gemsize merge-fingers $(BUILD)/vga_fingers.spice --out $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory check-lookup
	$(MAKE) --no-print-directory agree

# The kit's KLayout deck, which signoff runs, does not report these rules as the kit states them.
rules: layout unit
	gemsize rules $(BUILD)/vga.gds $(BUILD)/vga_unit.gds

check-lookup: tables
	gemsize check-lookup --tables $(TABLES) --pending signoff/pending

agree: vga
	gemsize agree $(SPEC) --tables $(TABLES) --sizing $(BUILD)/sizing.json

mismatch: vga
	gemsize mismatch $(SPEC) --tables $(TABLES) --sizing $(BUILD)/sizing.json

signoff: all
	signoff run signoff/vga.toml

# EXTRACTED BANDWIDTH
.PHONY: postlayout compare resistive drops

# Both netlists: the merged one that signoff simulates, and Magic's one line per finger.
postlayout: all
	gemsize postlayout $(SPEC) --sizing $(BUILD)/sizing.json --netlist $(BUILD)/vga_merged.spice --runs build/runs/postlayout_merged
	gemsize postlayout $(SPEC) --sizing $(BUILD)/sizing.json --netlist $(BUILD)/vga_fingers.spice --runs build/runs/postlayout_fingers

# The merged netlist against Magic's own at three corners, on every layout.
compare: all
	gemsize compare-merged $(SPEC) --sizing $(BUILD)/sizing.json --merged $(BUILD)/vga_merged.spice --fingers $(BUILD)/vga_fingers.spice --runs build/runs/compare_merged

# WIRE RESISTANCE
# The operating point and the ac bench on Magic's RC netlist at three corners, beside the merged
# netlist's, and the rail drops at the two extreme corners.
resistive: all
	gemsize rc $(SPEC) --sizing $(BUILD)/sizing.json --netlist $(BUILD)/vga_rc.spice --merged $(BUILD)/vga_merged.spice --runs build/runs/rc

drops: resistive
	gemsize drops $(SPEC) --netlist $(BUILD)/vga_rc.spice --op build/runs/rc/ss_hot/rails/rails.raw --corner ss_hot --pending signoff/pending
	gemsize drops $(SPEC) --netlist $(BUILD)/vga_rc.spice --op build/runs/rc/ff_cold/rails/rails.raw --corner ff_cold --pending signoff/pending

clean:
	rm -rf build
