# ==============================================================================
# Makefile  Simulation, tests and sign-off of the RASTIA front end
# ==============================================================================
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/rastia.toml
BENCHES := dc ac zin loop bufloop wake startup idd pd offset noise
PYTHON  ?= python3

.PHONY: all sim test unit signoff pending clean

all: test

# ---------------------------------------------------------------- main job
# Every bench of the whole circuit at the typical corner, one after another.
# All benches run, and the exit status is non-zero if any row was missed.
sim:
	@status=0; \
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- tests
# The pending list is printed whatever the verdict, then the verdict stands.
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache rastia/__pycache__ tests/__pycache__
