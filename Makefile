# Noureg regulator: simulation and sign-off targets

CONFIG := signoff/noureg.toml
CORE := signoff/noureg_core.toml
ROWS := dcreg iq loop step psrr startup modestep
BLOCKS := erramp_ol bias_start loopsign pass_iv fbdiv_ac refdiv_ss cout_value
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: typical blocks unit layout render signoff test

# row benches at tt, every load, capacitor and mode combination of the rows
typical:
	signoff sim $(CONFIG) $(ROWS) --corner tt --samples 0 -j $(JOBS)

# each block's own bench at tt
blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner tt -j $(JOBS)

# tests of our own measurements
unit:
	python3 -m unittest discover -s tests -v

# the core's GDS from its Magic script, which leaves none when Magic's own rules fail
layout:
	rm -f build/layout/noureg_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/noureg_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/noureg_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# picture of the core's layout for the documents
render: layout
	$(PYTHON_EXE) layout/render.py build/layout/noureg_core.gds doc/noureg_core_layout.png

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(CORE) -j $(JOBS)

test: unit layout signoff
