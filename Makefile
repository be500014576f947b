PYTHON ?= python3
SIZES ?= specs/unit_first_cut.json
BUILD := build/vga

.PHONY: all unit test signoff clean

all: unit

unit: $(BUILD)/vga_unit.gds

$(BUILD)/vga_unit.gds $(BUILD)/vga_unit.spice: $(SIZES) $(wildcard src/gemsize/*.py src/gemsize/layout/*.py)
	gemsize unit $(SIZES) --out $(BUILD)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build
