SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
# one BLAS thread a process, because the pool's workers share the cores
export OPENBLAS_NUM_THREADS := 1

.PHONY: venv run lib check test clean

$(PY):
	@bash .ci/venv $(VENV)

venv: $(PY)

# clock bench on the held-out nets at ss_hot, then the report
run: $(PY)
	$(VENV)/bin/wirereduce bench --corner ss_hot --out build/bench --jobs $(JOBS)
	$(VENV)/bin/wirereduce report build/bench/ss_hot/results/bench_ss_hot.csv --out build/report

# every committed Liberty, to be rebuilt after a change to char/, decks/ or sim/measure.py
lib: $(PY)
	$(VENV)/bin/wirereduce char --corner ss --out lib --jobs $(JOBS)
	$(VENV)/bin/wirereduce char --corner ss_hot --out lib --jobs $(JOBS)

# unit tests only
test: $(PY)
	$(PY) -m pytest -q

# unit tests, characterisation sample, sign-off and pending list
check: $(PY)
	JOBS=$(JOBS) bash .ci/check $(VENV)

clean:
	rm -rf build
