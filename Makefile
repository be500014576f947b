PYTHON ?= python3
SPEC ?= specs/vga.toml
SIZES ?= specs/unit_first_cut.json
BUILD := build/vga
TABLES := build/tables
TABLE_SOURCES := $(addprefix src/gemsize/,tables.py spice.py spec.py kit.py)

.PHONY: all tables unit test check-lookup small-tables table-plots signoff clean

all: tables unit

# TABLES
# One stamp stands for the ten tables, because gemsize tables builds them in one call.
tables: $(TABLES)/built

$(TABLES)/built: $(SPEC) signoff/vga.limits.toml $(TABLE_SOURCES)
	gemsize tables $(SPEC) --out $(TABLES)
	touch $@

small-tables:
	gemsize tables specs/vga.toml --grid small --corners tt --out tests/cases/tables --runs build/runs/small_tables

table-plots: tables
	$(PYTHON) -m gemsize.plots $(TABLES) doc/tables

# UNIT CELL
unit: $(BUILD)/vga_unit.gds

$(BUILD)/vga_unit.gds $(BUILD)/vga_unit.spice: $(SIZES) $(wildcard src/gemsize/*.py src/gemsize/layout/*.py)
	gemsize unit $(SIZES) --out $(BUILD)

# CHECKS
test: tables
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check-lookup

check-lookup: tables
	gemsize check-lookup --tables $(TABLES) --pending signoff/pending

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build
