# ULURX build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ulurx.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tables stimulus receive test signoff plots crossed layout layout-png clean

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

# Shortest bench of each block at the crossed corners, then one receive run, outside CI
CROSSED := signoff/crossed/ulurx.toml
CROSSINGS := wcs,bcs,tt_low_hot,tt_high_cold,ff_wcs,ss_bcs
RECEIVE_CROSSING ?= ss_bcs
crossed:
	mkdir -p build/crossed
	$(SIGNOFF) sim $(CROSSED) clkrx delay c2q vref --corner $(CROSSINGS) --samples 0 -j 8 \
	  --out build/crossed/blocks > build/crossed/blocks.log 2>&1; \
	echo "crossed: block benches exit $$?"; grep '^row' build/crossed/blocks.log
	$(SIGNOFF) sim $(CROSSED) prbs --corner $(RECEIVE_CROSSING) -j 2 \
	  --out build/crossed/prbs > build/crossed/prbs.log 2>&1; \
	echo "crossed: prbs exits $$?"; grep '^row' build/crossed/prbs.log

# Delay per code from the last full sign-off run
plots:
	$(PYTHON) -m ulurx.plots --run build/signoff/ulurx/spec --out doc/delay_per_code.png
