# Transmitter slice: benches, tests and sign-off. CORNER picks the corner of a one-corner bench.
CORNER ?= tt
JOBS ?= 1
PY ?= python3

.PHONY: all test lane model channel driver logic flow flow-pins dac outstage serializer clkpre trim sense sense_noise term wire2x modes ibis signoff lock plots clean

all: test

# the test files in four pytest processes side by side (tests/run_shards.py)
test:
	$(PY) tests/run_shards.py

# benches write under build/; only `make plots` writes doc/plots/
lane:
	$(PY) benches/lane.py --corner $(CORNER)

channel:
	$(PY) benches/channel.py

driver:
	$(PY) benches/driver.py --corner $(CORNER)

logic:
	$(PY) benches/logic.py

flow:
	$(PY) benches/flow.py

# the flow as far as pin placement (~1 min), then the pins against their edges
flow-pins:
	$(PY) benches/flow.py --pins

# the corner's link model: benches/corner_model.py (benches/model.py would shadow the model package)
model:
	$(PY) benches/corner_model.py --corner $(CORNER)

outstage serializer clkpre trim sense sense_noise term wire2x:
	$(PY) benches/$@.py --corner $(CORNER)

# the datasheet's minimal deck through reset, mission, idle and power-down (CI runs it at tt)
modes:
	$(PY) benches/slice_modes.py --corner $(CORNER)

# the DAC's mismatch seeds, JOBS of them side by side (one core each)
dac:
	$(PY) benches/dac.py --corner $(CORNER) --jobs $(JOBS)

# the IBIS-AMI kit: at tt, slow, fast and slow_lowr the block simulations, the long-channel training and the
# buffer runs (~80 CPU-s a corner; make -j4 ibis runs them side by side), then the generator writes ibis/; ibis-lib
# builds the executable from the shipped sources alone and puts the kit together in build/ibis
IBIS_CORNERS := tt slow fast slow_lowr
IBIS_RUNS := $(addprefix ibis-corner-,$(IBIS_CORNERS))
.PHONY: ibis-lib $(IBIS_RUNS)

$(IBIS_RUNS): ibis-corner-%:
	$(PY) ibis/sources.py --corner $* --out build/ibis/$*

ibis: $(IBIS_RUNS)
	$(PY) ibis/generate.py --run build/ibis --out ibis
	$(MAKE) ibis-lib

ibis-lib:
	mkdir -p build/ibis
	$(CC) -O2 -fPIC -shared -I ibis ibis/tx_slice_ami.c ibis/tx_slice_tables.c -o build/ibis/tx_slice_ami.so -lm
	cp ibis/tx_slice.ibs ibis/tx_slice.ami ibis/tx_slice_lowr.ami build/ibis/

plots:
	$(PY) benches/channel.py --plot
	$(PY) benches/lane.py --corner tt --plot
	$(PY) benches/lane.py --corner slow --plot

signoff:
	signoff run signoff/tx_slice.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
