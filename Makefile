# ULURX build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ulurx.toml

.PHONY: all tables stimulus receive test signoff plots clean

all: tables

# Sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m ulurx.tables --out build/tables

# PRBS7 data includes of the receive benches (committed)
stimulus:
	$(PYTHON) -m ulurx.stimulus --out benches

# Receive bench at typical
receive:
	$(SIGNOFF) sim $(CONFIG) prbs --corner tt

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# Delay per code from the last full sign-off run
plots:
	$(PYTHON) -m ulurx.plots --run build/signoff/ulurx/spec --out doc/delay_per_code.png
