# Noureg regulator: simulation and sign-off targets

CONFIG := signoff/noureg.toml
ROWS := dcreg iq loop step psrr startup modestep
BLOCKS := erramp_ol bias_start loopsign pass_iv fbdiv_ac refdiv_ss cout_value
JOBS ?= $(shell nproc)

.PHONY: typical blocks unit signoff test

# row benches at tt, every load, capacitor and mode combination of the rows
typical:
	signoff sim $(CONFIG) $(ROWS) --corner tt --samples 0 -j $(JOBS)

# each block's own bench at tt
blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner tt -j $(JOBS)

# tests of our own measurements
unit:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test: unit signoff
