PYTHON ?= .venv/bin/python
CORNER ?= tt
CONFIG := signoff/sapsyn.toml

.PHONY: check build test signoff loop plots bench pump divider tuning mash clean

check: build test signoff

build: build/cosim/sapsyn_mash.vvp

build/cosim/sapsyn_mash.vvp: rtl/sapsyn_mash.sv benches/cosim/sapsyn_mash_cosim.sv benches/cosim/build.py benches/cosim/build.sh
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

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/record_loop.py build/signoff/sapsyn.sim.loop/spec/loop/$(CORNER) runs/loop_$(CORNER).csv
	$(PYTHON) doc/plots.py lock runs/loop_$(CORNER).csv doc/lock_transient.png

tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	$(PYTHON) doc/plots.py record-tuning build/signoff/sapsyn.sim.tuning/spec/tuning/$(CORNER)/run.log runs/tuning_$(CORNER).csv $(CORNER)

plots:
	$(PYTHON) doc/plots.py tuning runs/tuning_tt.csv doc/tuning_tt.png
	$(PYTHON) doc/plots.py lock runs/loop_tt.csv doc/lock_transient.png

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pump divider mash:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
