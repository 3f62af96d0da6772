# wirereduce: set-up and the project's jobs. `make run` is the main job on the embedded default;
# `make check` is the test command (CI: .ci/run calls it).
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
# one thread a process (the pool's workers share the cores; .ci/check sets the same)
export OPENBLAS_NUM_THREADS := 1

.PHONY: venv run lib check test clean

$(PY):
	@bash .ci/venv $(VENV)

venv: $(PY)

# main job: the clock bench on the held-out nets at ss_hot, then the report of every model's error
run: $(PY)
	$(VENV)/bin/wirereduce bench --corner ss_hot --out build/bench --jobs $(JOBS)
	$(VENV)/bin/wirereduce report build/bench/ss_hot/results/bench_ss_hot.csv --out build/report

# Rebuild every committed Liberty (after any change to char/, decks/ or sim/measure.py).
lib: $(PY)
	$(VENV)/bin/wirereduce char --corner ss --out lib --jobs $(JOBS)
	$(VENV)/bin/wirereduce char --corner ss_hot --out lib --jobs $(JOBS)

# Unit tests only.
test: $(PY)
	$(PY) -m pytest -q

# The test command: unit tests, the CI characterisation sample, the whole sign-off, the pending list.
check: $(PY)
	JOBS=$(JOBS) bash .ci/check $(VENV)

clean:
	rm -rf build
