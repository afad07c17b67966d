PYTHON ?= python3
CONFIG = signoff/keacolumnamp.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: setup test unit signoff frame rules lock clean

# frame bench at typical, figures printed
frame: setup
	signoff sim $(CONFIG) frame --corner tt_3v3_27c

# the project's own LU.b and wide-line spacing check on the drawn ota core
rules: gds
	$(PYTHON) layout/rules.py build/gds/ota.gds --top ota

# script tests, then the whole sign-off and the pending list
test: setup unit signoff

setup:
	bash scripts/setup.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# copies the locked limits; never edit the copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
