PYTHON ?= python3
CONFIG := signoff/barley_quad.toml

.PHONY: all test unit lock signoff pending clean

all: test

unit:
	$(PYTHON) -m pytest -v tests

lock:
	signoff lock

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

test: unit pending signoff

clean:
	rm -rf build
