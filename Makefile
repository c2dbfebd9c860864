PYTHON ?= .venv/bin/python
CORNER ?= tt
CONFIG := signoff/sapsyn.toml

.PHONY: check build test signoff loop plots bench pump divider tuning mash logic blocks fit coldstart model-figures first-cut trim-calibrate clean

check: build test signoff

$(PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: $(PYTHON) build/cosim/sapsyn_mash.vvp

build/cosim/sapsyn_mash.vvp: $(PYTHON) rtl/sapsyn_mash.sv benches/cosim/sapsyn_mash_cosim.sv benches/cosim/build.py benches/cosim/build.sh
	bash benches/cosim/build.sh $@

test: build
	$(PYTHON) -m pytest -q tests

# the last line of signoff decides: only SIGNOFF PASS is signed off, OPEN leaves pending rows
signoff: build
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

LOOP_RUN := build/signoff/sapsyn.sim.loop/spec/loop/$(CORNER)

# figures go to runs/ and the settling run's plot to doc/
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	grep -E '^[a-z_0-9]+ = ' $(LOOP_RUN)/command.log > runs/loop_$(CORNER).txt
	cp $(LOOP_RUN)/loop.png doc/lock_transient_$(CORNER).png

tuning: $(PYTHON)
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	$(PYTHON) doc/plots.py record-tuning build/signoff/sapsyn.sim.tuning/spec/tuning/$(CORNER)/run.log runs/tuning_$(CORNER).csv $(CORNER)

plots: $(PYTHON)
	$(PYTHON) doc/plots.py tuning runs/tuning_tt.csv doc/tuning_tt.png
	$(PYTHON) -m model.plots phase-noise runs/fit_tt.json doc/phase_noise_tt.png
	$(PYTHON) -m model.plots spectra runs/fit_tt.json doc/spectra_tt.png

FIT ?= runs/fit_tt.json
N ?= 23.75

# the blocks bench's fit at tt feeds the logic bench and the plots; a missed row still leaves its fit
fit: build
	-signoff sim $(CONFIG) blocks --corner tt
	$(PYTHON) benches/blocks.py --record build/signoff/sapsyn.sim.blocks/spec/blocks/tt/fit.json runs/fit_tt.json

blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

logic: build
	signoff sim $(CONFIG) logic

coldstart: build
	$(PYTHON) -m tb.coldstart --fit $(FIT) --ndiv $(N) --folder build/logic/coldstart

model-figures: $(PYTHON)
	$(PYTHON) -m model.figures $(FIT)

first-cut: $(PYTHON)
	$(PYTHON) -m model.first_cut runs/tuning_tt.csv tests/cases/fit_tt_first_cut.json

trim-calibrate: $(PYTHON)
	$(PYTHON) -m model.trim_law --calibrate $(FIT)

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pump divider mash: $(PYTHON)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
