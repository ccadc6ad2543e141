# ==============================================================================
# Makefile : build, sign off and test the tile library
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
TILES   := tailmirror
SOURCES := $(wildcard adaptivetiles/*.py) pyproject.toml

.PHONY: all install tiles signoff test clean
.DELETE_ON_ERROR:

all: signoff

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

tiles: $(foreach tile,$(TILES),build/$(tile).gds)

build/tailmirror.gds: $(SOURCES) | install
	$(PYTHON) -m adaptivetiles tile mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 \
	    --pattern ABBBBA --dummies 1 -o build/tailmirror

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: tiles
	signoff run signoff/tiles.toml

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
