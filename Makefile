PYTHON ?= python3
CONFIG = signoff/keacolumnamp.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: setup test unit gds picture signoff frame rules crossings linearity lock clean

# the drawn ota core, from the kit's pcells
gds: build/gds/ota.gds

build/gds/ota.gds: layout/ota_core.py
	$(PYTHON) layout/ota_core.py --out $@

# the layout picture committed in doc/, made from the gds that make gds builds
picture: gds
	$(PYTHON) layout/picture.py build/gds/ota.gds doc/ota_layout.png --width 560 --height 660

# frame bench at typical, figures printed
frame: setup gds
	signoff sim $(CONFIG) frame --corner tt_3v3_27c

# the project's own LU.b and wide-line spacing check on the drawn ota core
rules: gds
	$(PYTHON) layout/rules.py build/gds/ota.gds --top ota

# each block's shortest bench at the crossings of the specification's ranges, outside ci;
# a missed row is printed and the rest go on, a crashed run or a missing figure fails;
# python writes no bytecode cache here, so that the run writes into build/ only
CROSSINGS = ss_3v6_0c ff_3v0_85c sf_3v0_85c fs_3v0_85c ss_3v0_85c_bcs ff_3v6_0c_wcs
CROSSING_BENCHES = stab_g1 stab_g4 stab_reset settle_g1 settle_g4 stab_cm gain startup clocking frame
comma = ,
empty =
space = $(empty) $(empty)

crossings: setup gds
	rm -rf build/crossings
	mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	    echo "crossings: $$corner"; \
	    PYTHONDONTWRITEBYTECODE=1 signoff sim crossings/keacolumnamp.toml $(CROSSING_BENCHES) --corner $$corner \
	        -j 2 --out build/crossings/$$corner >build/crossings/$$corner.log 2>build/crossings/$$corner.err; \
	    code=$$?; \
	    cat build/crossings/$$corner.err >&2; \
	    if [ $$code -gt 1 ]; then echo "crossings: signoff sim stopped at $$corner with exit $$code" >&2; status=1; fi; \
	done; \
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m measure.crossings --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
	    $(CROSSINGS:%=build/crossings/%.log) || status=1; \
	exit $$status

# transfer of both ranges at typical through the model, fitted as the model bench fits it, checked on the
# transistors at fewer levels; outside ci, the table goes to build/linearity/
LINEARITY_RUN = build/linearity/run/spec/linearity/tt_3v3_27c

linearity: setup gds
	rm -rf build/linearity
	mkdir -p build/linearity
	PYTHONDONTWRITEBYTECODE=1 signoff sim linearity/keacolumnamp.toml linearity --corner tt_3v3_27c \
	    --out build/linearity/run
	cp $(LINEARITY_RUN)/linearity.csv $(LINEARITY_RUN)/linearity.txt build/linearity/
	cat build/linearity/linearity.txt

# script tests, the drawn core and its own rules check, then the whole sign-off and the pending list
test: setup unit rules signoff

setup:
	bash scripts/setup.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run signoff/ota.toml
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# copies the locked limits; never edit the copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
