# Noureg regulator: simulation and sign-off targets

CONFIG := signoff/noureg.toml
CORE := signoff/noureg_core.toml
ROWS := dcreg iq loop step psrr startup modestep
BLOCKS := erramp_ol bias_start loopsign pass_iv fbdiv_ac refdiv_ss cout_value
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

CROSSINGS := crossings/noureg_crossings.toml
CROSSING_BENCHES := erramp_ol bias_start pass_iv fbdiv_ac refdiv_ss cout_value loop startup step
CROSSING_CORNERS = $(shell python3 -c 'import tomllib; print(*(corner["name"] for corner in tomllib.load(open("$(CROSSINGS)", "rb"))["corner"]))')

.PHONY: typical blocks crossings unit layout render signoff test

# row benches at tt, every load, capacitor and mode combination of the rows
typical:
	signoff sim $(CONFIG) $(ROWS) --corner tt --samples 0 -j $(JOBS)

# each block's own bench at tt
blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner tt -j $(JOBS)

# Block benches and the short row benches at the crossings, outside CI. The corners run one at a
# time, each into its own folder, because signoff refuses a bench that ignores {vdd} (the dividers,
# the capacitor) over corners of different supplies.
crossings: layout
	status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/signoff/noureg_crossings/$$corner || status=1; \
	done; exit $$status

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
