# ==============================================================================
# Makefile : build, sign off and test the tile library
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
TILES   := tailmirror mirror_short mirror_wide mirror_three mirror_fine
SOURCES := $(wildcard adaptivetiles/*.py) pyproject.toml

.PHONY: all install tiles signoff test clean
.DELETE_ON_ERROR:

all: signoff

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

tiles: $(foreach tile,$(TILES),build/$(tile).gds)

# mirror_* are drawing variants: shortest L and narrowest finger, two dummies,
# three devices, 1:8
tailmirror   := --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 --pattern ABBBBA --dummies 1
mirror_short := --w 0.84 --l 0.15 --ratio 1:1 --pattern ABBA
mirror_wide  := --w 5 --l 0.5 --ratio 1:2 --pattern ABBA --dummies 2
mirror_three := --w 1 --l 4 --pattern ABCCBA
mirror_fine  := --w 0.84 --l 0.18 --ratio 1:8

build/%.gds: $(SOURCES) | install
	$(PYTHON) -m adaptivetiles tile mirror $($*) -o build/$*

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: tiles
	signoff run signoff/tiles.toml

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
