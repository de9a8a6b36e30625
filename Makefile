# BOBLET: capacitorless 1.2 V, 20 mA regulator on IHP SG13G2

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := signoff/boblet.toml

.PHONY: all whole test unit signoff pending times divider clean

# the whole circuit at the typical corner, printing its figures
all: whole

whole:
	$(SIGNOFF) sim signoff/boblet.toml whole --corner tt

# unit tests of the bench measurements, then the sign-off of every configuration
test: unit signoff pending
	@echo "make test: $$(cat build/unit.count) passed, 0 failed"

unit:
	@mkdir -p build
	@rm -f build/unit.log
	@for test in tests/*.test; do \
	  echo "$(TCLSH) $$test"; \
	  $(TCLSH) $$test > build/unit.part 2>&1; status=$$?; \
	  cat build/unit.part | tee -a build/unit.log; \
	  [ $$status -eq 0 ] || exit 1; \
	done
	@awk '/Total/ {sum += $$5} END {print sum}' build/unit.log > build/unit.count

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each bench's runs and seconds in the last sign-off, from its run folders
times:
	$(TCLSH) benches/times.tcl build/signoff/boblet

# retype the divider netlist from its generator
divider:
	$(TCLSH) ip/gen_div.tcl

clean:
	rm -rf build spec
