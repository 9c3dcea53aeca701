# noumac build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := cim_branch cim_bitcell cim_bias cim_integrator cim_reference cim_comparator cim_header
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
STIMULI := $(patsubst %,build/bench/%_stimulus.spice,codes inl fullscale column standby wake dnl hold column_mismatch)
CONFIG := signoff/noumac.toml

.PHONY: all netlists stimuli core picture column test signoff clean

all: netlists control stimuli core

netlists: $(NETLISTS)

stimuli: $(STIMULI)

include synth/Makefile.inc

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $(<F)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# drawn core: Magic draws it, EXTBlock is added over the resistor, and the
# LVS schematic takes the leaves without their estimated wire loads
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_LEAVES := cim_branch cim_reference cim_bias

core: build/core/cim_core.gds build/core/cim_core.spice

build/core/cim_core.gds: layout/cim_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f build/core/cim_core_magic.gds
	CORE_GDS=build/core/cim_core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/cim_core.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py build/core/cim_core_magic.gds $@

# committed picture of the core, redrawn by hand after a layout change
picture: build/core/cim_core.gds
	$(KLAYOUT_PYTHON) scripts/plot_core.py build/core/cim_core.gds doc/cim_core.png

build/core/cim_core.spice: spice/cim_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	{ echo "* Core with its leaves, without wire loads, for LVS"; \
	  echo "* Written by make core from spice/cim_core.spice and the xschem leaves; edit those, not this file."; \
	  echo; \
	  cat spice/cim_core.spice; \
	  for leaf in $(CORE_LEAVES); do echo; grep -v ' cparasitic ' build/xschem/$$leaf.spice; done; } > $@
	@! grep -q cparasitic $@

build/bench/%_stimulus.spice: scripts/write_stimulus.py benches/%.sp
	@mkdir -p $(@D)
	python3 scripts/write_stimulus.py $* $@ --deck benches/$*.sp

# one full-scale conversion of the whole column at typical
column: all
	python3 scripts/column.py $(CONFIG)

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# records outside CI: each block's shortest bench at the crossings of the ranges, mismatch
# at typical with more samples than CI runs, and the whole column with mismatch against the model
.PHONY: crossings mismatch column-mismatch

crossings: all
	python3 scripts/run_records.py crossings --config sweeps/crossings.toml --out build/crossings
	python3 scripts/write_records.py crossings build/crossings doc/records/crossings.rst

mismatch: all
	python3 scripts/run_records.py mismatch --config signoff/noumac.toml --out build/mismatch
	python3 scripts/write_records.py mismatch build/mismatch doc/records/mismatch.rst --sigmas model/sigmas.toml

column-mismatch: all
	python3 scripts/run_records.py column_mismatch --out build/column_mismatch --workers 3
	python3 scripts/write_records.py column_mismatch build/column_mismatch doc/records/column_mismatch.rst --sigmas model/sigmas.toml

# datasheet plots from the last sign-off runs of the column and the core, outside CI; name the
# run that made them with RUN when it was not the commit checked out
.PHONY: plots
RUN ?= $(shell git rev-parse --short HEAD)

plots:
	python3 scripts/plot_datasheet.py --run "$(RUN)" --column build/signoff/noumac/spec --core build/signoff/noumac_core/spec --out doc
