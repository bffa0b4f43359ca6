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

# element at tt
# The benches run side by side, each prints its figures as it finishes, and the table of all of
# them comes last.
element: rtl layout
	@rm -rf build/typical && mkdir -p build/typical
	@echo "element at tt: $(BENCHES), with the array extracted"
	@for bench in $(BENCHES); do \
	    ( $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench \
	        > build/typical/$$bench.log 2>&1; \
	      echo $$? > build/typical/$$bench.status; \
	      grep -v '^Not a sign-off' build/typical/$$bench.log ) & \
	done; wait
	@echo
	@awk 'FNR <= 2 && NR > 2 { next } { print }' $(BENCHES:%=build/typical/%/spec/table.md)
	@! grep -qv '^0$$' $(BENCHES:%=build/typical/%.status)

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
test: unit rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit:
	tclsh tests/trim.test
	tclsh tests/measure.test

clean:
	rm -rf build
