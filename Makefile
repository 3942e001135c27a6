PYTHON311 ?= $(shell sh .ci/python311)
VENV := .venv
BIN := $(VENV)/bin
CONFIG ?= configs/ci.toml
JOBS ?= $(shell nproc)
TIMED := .ci/timed

KERNEL := zelign/estimate/libvarying.so

.PHONY: setup kernel run test pytest signoff

setup: $(VENV)/.installed $(KERNEL)

# The library alone, which a fault copy rebuilds after its patch
kernel: $(KERNEL)

# Baseline x86-64 code, without -march=native, under which gcc 12.2 miscompiles on some hosts
$(KERNEL): zelign/estimate/varying.c
	cc -O2 -Wall -fPIC -shared -DSOURCE_DIGEST='"'$$(sha256sum $< | cut -d' ' -f1)'"' -o $@ $< -lm

$(VENV)/.installed: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -e ".[test]"
	touch $@

run: setup
	$(TIMED) "zelign run" $(BIN)/zelign run $(CONFIG) -j $(JOBS)

pytest: setup
	$(TIMED) pytest $(BIN)/pytest -q

# The sign-off benches call python -m zelign, so the environment's bin comes first
signoff: setup
	set -o pipefail; PATH=$(CURDIR)/$(BIN):$$PATH $(TIMED) "signoff run" signoff run signoff/zelign.toml | tee build/signoff.out

test: pytest run signoff
