# ULURX build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ulurx.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tables stimulus receive test signoff plots crossed layout layout-png clean noise drift area cell-sweep pump-balance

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

# Delay per code, the loop's lock, clock-to-Q and the mask scan from the last full sign-off run
RUN := build/signoff/ulurx/spec
plots:
	$(PYTHON) -m ulurx.plots --run $(RUN) --out doc/delay_per_code.png
	$(PYTHON) -m ulurx.plots --run $(RUN) --lock --out doc/dll_lock.png
	$(PYTHON) -m ulurx.model_plots --run $(RUN)/model/tt --out doc
	$(PYTHON) -m ulurx.plots --shmoo $(RUN)/model/tt/scan/shmoo.txt --out doc/shmoo.png \
	  --label "model bench at tt"

# Area of the drawn sampler and estimates of the other blocks
PYTHON_EXE ?= python3
area: layout
	$(PYTHON_EXE) -m ulurx.area --gds build/gds/sampler.gds

# Noise and jitter estimates from .noise at the four corners, outside CI
noise:
	$(PYTHON) -m ulurx.noise --out build/noise

# Delay per code at typical process against supply and temperature, outside CI
DRIFT_SUPPLIES := 1.08,1.14,1.2,1.26,1.32
DRIFT_TEMPERATURES := -40,25,85,125
drift:
	mkdir -p build/drift
	$(SIGNOFF) sim $(CONFIG) delay --corner tt --at vdd=$(DRIFT_SUPPLIES) -j 4 \
	  --out build/drift/vdd > build/drift/vdd.log 2>&1
	$(SIGNOFF) sim $(CONFIG) delay --corner tt --at temp=$(DRIFT_TEMPERATURES) -j 4 \
	  --out build/drift/temp > build/drift/temp.log 2>&1
	$(PYTHON) -m ulurx.drift --supply build/drift/vdd/spec --temperature build/drift/temp/spec

# One delay cell against the starving gate voltage at the four corners, outside CI
cell-sweep:
	$(PYTHON) -m ulurx.cell_sweep --out build/cell_sweep

# Static phase error of the loop's detector and pump with the loop node held, outside CI
pump-balance:
	$(PYTHON) -m ulurx.pump_balance --out build/pump_balance
