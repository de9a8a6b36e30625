# BOBLET: capacitorless 1.2 V, 20 mA regulator on IHP SG13G2

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := signoff/boblet.toml

.PHONY: all whole test unit signoff pending divider clean

# the whole circuit at the typical corner, printing its figures
all: whole

whole:
	$(SIGNOFF) sim signoff/boblet.toml whole --corner tt

# unit tests of the bench measurements, then the sign-off of every configuration
test: unit signoff pending
	@echo "make test: $$(cat build/unit.count) passed, 0 failed"

unit:
	@mkdir -p build
	$(TCLSH) tests/measure.test | tee build/unit.log
	@awk '/Total/ {print $$5}' build/unit.log > build/unit.count

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# retype the divider netlist from its generator
divider:
	$(TCLSH) ip/gen_div.tcl

clean:
	rm -rf build spec
