PYTHON ?= python3
CONFIG := signoff/barley_quad.toml

.PHONY: all test unit lock signoff clean

all: test

unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

signoff:
	signoff run $(CONFIG)

test: unit lock signoff

clean:
	rm -rf build
