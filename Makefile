PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop ring model buffer test unit signoff pending lock clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

loop: setup
	$(SIGNOFF) sim signoff/omega.toml loop --corner tt

ring: setup
	$(SIGNOFF) sim signoff/omega.toml ring --corner tt

model: setup
	$(SIGNOFF) sim signoff/omega.toml model --corner tt

buffer:
	$(SIGNOFF) sim signoff/omega.toml buffer --corner tt

test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

clean:
	rm -rf build
