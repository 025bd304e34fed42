# Akerail build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim test pytest signoff pending clean

# Run the gray-level sequence at the typical corner
sim:
	signoff sim signoff/akerail.toml function --corner tt

# Run the measurement tests, every sign-off configuration, then list what is open
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
