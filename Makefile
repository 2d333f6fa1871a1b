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

.PHONY: typical model blocks crossings unit layout render signoff test

# row benches at tt, every load, capacitor and mode combination of the rows
typical:
	signoff sim $(CONFIG) $(ROWS) --corner tt --samples 0 -j $(JOBS)

# the model's command bench at tt: block runs, the fit, the Verilator model and the transistor step
model:
	signoff sim $(CONFIG) model --corner tt --out build/signoff/model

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

# Datasheet figures with no limit in the specification (dropout, ground current, noise) at its three
# corners, outside CI. It reads the core's GDS as it stands, so run make layout first after a change.
FIGURES := characterise/noureg_figures.toml
.PHONY: figures
figures:
	@test -s build/layout/noureg_core.gds || { echo "no build/layout/noureg_core.gds: make layout first"; exit 1; }
	signoff sim $(FIGURES) dropout ground noise --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/figures -j $(JOBS)

# The model's long records (PSRR against frequency, line transients, load steps) under Verilator, outside
# CI, from the parameters that the model command bench fits at the corner. Two records run at once.
CORNER ?= tt
.PHONY: records
records:
	python3 model/records.py --corner $(CORNER) --out build/records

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

# Datasheet plots of the main curves at tt, from the row benches on the extracted core, into doc/plots.
# Plotting needs Debian's python3-matplotlib, which the pyenv python3 does not see.
PLOTS_RECORD ?= runs/29-plots.txt
.PHONY: plots
plots: layout
	signoff sim $(CONFIG) dcreg loop step psrr startup model --corner tt --samples 0 --out build/signoff/plots -j $(JOBS)
	/usr/bin/python3 doc/plots/plot_curves.py build/signoff/plots/spec doc/plots --record $(PLOTS_RECORD) --model

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(CORE) -j $(JOBS)

test: unit layout signoff
