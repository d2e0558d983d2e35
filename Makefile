# Gartick wake-up timer: build, main job and tests.
#   make demo   the main job: the whole macro at the typical corner (frequency, count error, power)
#   make test   the tests: unit tests, then `signoff run` on each configuration in signoff/, then the pending list
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps demo test unit signoff pending clean

all: test

demo:
	$(SIGNOFF) sim signoff/gartick.toml top --corner tt
	$(SIGNOFF) sim signoff/gartick.toml power --corner tt

# the pinned Python packages the project imports (pytest)
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# signoff's verdict decides: FAIL or ERROR stops the build, OPEN and PASS go on. The pending list is
# printed whatever the verdict.
signoff:
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || rc=$$?; done; \
	echo "--- signoff/pending: rows and parts not met or not built yet ---"; cat signoff/pending; exit $$rc

pending:
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
