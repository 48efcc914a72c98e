# lenvern
CORNER ?= tt
CONFIG := signoff/lenvern.toml
PYTHON ?= python3

.PHONY: setup loop test unit rtl-test signoff clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# closed loop on transistors at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tests/test_rtl.sh

signoff:
	signoff run $(CONFIG)

test: unit rtl-test signoff

clean:
	rm -rf build
