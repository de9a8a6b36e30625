# BOBLET: capacitorless 1.2 V, 20 mA regulator on IHP SG13G2

SIGNOFF ?= signoff
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
CONFIGS := signoff/boblet_bias.toml signoff/boblet_ota.toml signoff/boblet_diff.toml signoff/boblet.toml
LAYOUTS := boblet_bias boblet_ota boblet_diff
UNITS := $(wildcard tests/*.test)

.PHONY: all whole test unit layout fingers rules signoff pending times divider soa crossings plots clean

# the whole circuit at the typical corner, printing its figures
all: whole

whole: fingers
	$(SIGNOFF) sim signoff/boblet.toml whole --corner tt

# unit tests, the drawn blocks and their rule script, then the sign-off of every configuration
test: unit layout rules signoff times pending
	@echo "make test: $$(cat build/unit.passed) passed, $$(cat build/unit.failed) failed"

# every unit test must pass: a failed case fails the target
unit:
	@mkdir -p build
	@rm -f build/unit.log
	@for file in $(UNITS); do $(TCLSH) $$file 2>&1 | tee -a build/unit.log; done
	@awk '/Total/ {passed += $$5; failed += $$9; files++} END {print passed > "build/unit.passed"; print failed > "build/unit.failed"; if (files != $(words $(UNITS)) || failed) exit 1}' build/unit.log

# the drawn core: each block from its Magic script, with EXTBlock added
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py ip/%.spice
	@mkdir -p build/layout
	@rm -f $@
	LAYOUT_DIR=build/layout $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $* was not written"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# the whole circuit's netlists: Magic's extraction with its fingers joined
fingers: $(LAYOUTS:%=build/fingers/%.spice)

build/fingers/%.spice: build/layout/%.gds layout/fingers.py signoff/%.toml
	@mkdir -p build/fingers
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice $@

# LU.b and the wide-metal spacing on every drawn block
rules: layout
	@for cell in $(LAYOUTS); do $(PYTHON) layout/rules.py build/layout/$$cell.gds $$cell || exit 1; done

# at most six runs at once: with eight, each run took 1.1 to 1.8 times the CPU time on an
# 8-core machine, while six cost no more than one alone
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

signoff: layout fingers
	@for config in $(CONFIGS); do \
	  echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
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

# the recorded SOA run at the highest supply (doc/soa.md)
soa:
	$(SIGNOFF) sim signoff/boblet.toml soa --corner fast_hot --schematic --out build/soa
	cp build/soa/spec/soa/fast_hot/soa.md doc/soa.md

# each block's shortest bench at the crossings beyond the sign-off corners (doc/crossings.md)
crossings: layout
	$(TCLSH) benches/crossings/crossings.tcl bias_blk div_blk ctrl_blk diff_blk whole > build/crossings.md
	cp build/crossings.md doc/crossings.md

# the layout pictures in doc/
plots: layout
	@for cell in $(LAYOUTS); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/$$cell.png; done

clean:
	rm -rf build spec
