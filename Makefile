# Temra receiver element

SIGNOFF ?= signoff
CONFIG  := signoff/temra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conv law sixteen s11 bandwidth stability startup noise iip3
DECODER := build/rtl/temra_decoder_cosim.vvp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY   := build/layout/temra_array.gds
PYTHON_EXE ?= python3

.PHONY: element rtl layout layout-png test unit clean

# element at tt, its table
element: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

rtl: $(DECODER)

$(DECODER): benches/cosim/temra_decoder_cosim.sv rtl/temra_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Magic ends a script at its first error and still exits with 0, so the
# log and the written GDS are checked instead.
layout:
	mkdir -p $(dir $(ARRAY))
	rm -f $(ARRAY)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/temra_array.tcl < /dev/null > build/layout/temra_array.log 2>&1
	@if grep -q '^Error' build/layout/temra_array.log || ! test -s $(ARRAY); then \
		tail -20 build/layout/temra_array.log; echo "layout: $(ARRAY) not written"; exit 1; fi

# picture of the drawn array for the documents
layout-png: layout
	$(PYTHON_EXE) layout/temra_array_png.py $(ARRAY) doc/temra_array.png

# Every configuration runs whatever the verdict of the one before. The pending list is printed
# at the end, and the worst exit status is kept.
test: unit rtl
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit:
	tclsh tests/trim.test
	tclsh tests/measure.test

clean:
	rm -rf build
