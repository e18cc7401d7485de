# panflf: fifth-order elliptic gm-C anti-alias filter on SKY130

CONFIG := signoff/panflf.toml
CONFIGS := signoff/integ.toml signoff/panflf.toml signoff/ranges.toml
RUNS := build/signoff/panflf.sim.ac/spec/ac/tt
PYTHON_EXE ?= python3

.PHONY: response test pytest signoff gds prototype gmid crossings layout clean

# main job: the whole filter at typical, and its response plot
response:
	signoff sim $(CONFIG) ac --corner tt
	python3 -m panflf.plot $(RUNS)/response.txt doc/response.png

# the test command of CI
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration runs whole, and any that fails fails the target
signoff: gds
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

gds:
	mkdir -p build
	python3 layout/integ.py build

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_typ,ff_hot_low,tt_low,tt_high,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSING_BENCHES := ac slice negr cmfb bias testmode
CROSSING_RUN := signoff sim crossings/panflf.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

crossings:
	mkdir -p build
	$(CROSSING_RUN) 2>&1 | tee build/crossings.log
	python3 -m panflf.crossings build/crossings/spec/values.csv build/crossings.log \
		--corners $(CROSSINGS) --command "$(CROSSING_RUN)" --out doc/crossings.md

# the drawn integrator cells and the picture of integ; signoff/integ.toml checks the GDS
layout: gds
	$(PYTHON_EXE) layout/snapshot.py build/integ.gds doc/integ_layout.png

prototype:
	python3 -m panflf.prototype

gmid:
	python3 -m panflf.gmid --out build/gmid

clean:
	rm -rf build
