# ULURX build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ulurx.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tables stimulus receive test signoff plots layout layout-png clean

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

# Sampler layout from the kit's PCells
layout:
	$(KLAYOUT) -r layout/sampler.py

# Picture of the sampler layout (committed)
layout-png: layout
	$(KLAYOUT) -r layout/render.py

clean:
	rm -rf build

# Delay per code from the last full sign-off run
plots:
	$(PYTHON) -m ulurx.plots --run build/signoff/ulurx/spec --out doc/delay_per_code.png
