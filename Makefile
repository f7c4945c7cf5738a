#------------------------------------------------------------------------------
# Makefile   inicasc build, stage run and checks
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all stage test check pending clean

# Nothing is generated yet, so the default target runs the stage at typical.
all: stage

stage:
	$(SIGNOFF) sim signoff/inicasc.toml stage --corner typical

test:
	$(PYTHON) -m pytest -q tests

check: test
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
