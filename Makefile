# Temra receiver element

SIGNOFF ?= signoff
CONFIG  := signoff/temra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conv law sixteen s11 bandwidth stability startup noise iip3
DECODER := build/rtl/temra_decoder_cosim.vvp

.PHONY: element rtl test unit clean

# element at tt, its table
element: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

rtl: $(DECODER)

$(DECODER): benches/cosim/temra_decoder_cosim.sv rtl/temra_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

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
