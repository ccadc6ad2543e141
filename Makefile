# ==============================================================================
# Makefile : build, sign off and test the tile library
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
TILES   := tailmirror mirror_short mirror_wide mirror_three mirror_fine mirror_pfet \
           eapair eapair_lvt inverter_pair array_stack array_lvt cap_ratio cap_ccap \
           res_divider res_high mirror_wide16 mirror_pfet15 mirror_w100
SOURCES := $(wildcard adaptivetiles/*.py) pyproject.toml

.PHONY: all install tiles parts block gmid figures signoff test clean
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

RINGS   := ring_tailmirror ring_eapair ring_array ring_mixed_all ring_dnw_nwell \
           ring_psub_nwell ring_nwell_dnw

tiles: $(foreach tile,$(TILES) $(RINGS),build/$(tile).gds)

# tailmirror and eapair are the user's commands; mirror_*, array_* and
# inverter_pair are drawing variants at the corners of the primitives' range.
# mirror_wide16, mirror_pfet15 and mirror_w100 have fingers too tall for the
# row's own tap strip alone, so they hold the latch-up taps.
tailmirror    := mirror --dev nfet_01v8 --w 2 --l 1 --ratio 1:4 --pattern ABBBBA --dummies 1
mirror_short  := mirror --w 0.84 --l 0.15 --ratio 1:1 --pattern ABBA
mirror_wide   := mirror --w 5 --l 0.5 --ratio 1:2 --pattern ABBA --dummies 2
mirror_three  := mirror --w 1 --l 4 --pattern ABCCBA
mirror_fine   := mirror --w 0.84 --l 0.18 --ratio 1:8
mirror_pfet   := mirror --dev pfet_01v8 --w 2 --l 1 --ratio 1:2
eapair        := pair --dev pfet_01v8 --w 4 --l 0.5 --centroid ABBA/BAAB
eapair_lvt    := pair --dev pfet_01v8_lvt --w 4 --l 0.5 --centroid ABBA/BAAB
inverter_pair := array --pattern AB/CD \
                 --device A nfet_01v8 1 0.15 Y1 A1 VSS VSS \
                 --device B nfet_01v8 1 0.15 Y2 A2 VSS VSS \
                 --device C pfet_01v8 2 0.15 Y1 A1 VDD VDD \
                 --device D pfet_01v8 2 0.15 Y2 A2 VDD VDD
array_stack   := array --pattern A/B --dummy-rows 1 \
                 --device A pfet_01v8 1 0.15 Y A VDD VDD \
                 --device B pfet_01v8 1 0.15 Z B VDD VDD
cap_ratio     := cap --w 5 --l 5 --ratio 1:4 --scale 2
cap_ccap      := cap --w 5 --l 5 --units 80
array_lvt     := array --pattern ABBA --dummies 2 \
                 --device A nfet_01v8_lvt 0.42 0.15 Y GA VSS VSS \
                 --device B nfet_01v8_lvt 0.42 0.15 Y GB VSS VSS
res_divider   := res --dev res_xhigh_po --w 0.69 --l 39.625 --segments 32 --taps 16 \
                 --pattern ABBA --dummies 1
res_high      := res --dev res_high_po --w 1.41 --l 5 --segments 6 --taps 2 4 \
                 --pattern ABCCBA --dummies 2
mirror_wide16 := mirror --dev nfet_01v8 --w 16 --l 1 --pattern ABBA
mirror_pfet15 := mirror --dev pfet_01v8 --w 15 --l 1 --pattern ABBA
mirror_w100   := mirror --dev nfet_01v8 --w 100 --l 0.15 --pattern ABBA

build/%.gds: $(SOURCES) | install
	$(PYTHON) -m adaptivetiles tile $($*) -o build/$*

# rings around tiles of the list above: KIND and the tile inside. The last
# four nest rings: a well ring outside a deep n-well, and a deep n-well
# around a tile that has its own n-well ring.
ring_tailmirror := psub tailmirror
ring_eapair     := nwell eapair
ring_array      := psub+dnw array_lvt
ring_mixed_all  := psub+nwell+dnw inverter_pair
ring_dnw_nwell  := nwell ring_array
ring_psub_nwell := psub+nwell tailmirror
ring_nwell_dnw  := dnw ring_psub_nwell

.SECONDEXPANSION:
$(foreach ring,$(RINGS),build/$(ring).gds): build/ring_%.gds: build/$$(word 2,$$(ring_$$*)).gds
	$(PYTHON) -m adaptivetiles ring --kind $(word 1,$(ring_$*)) \
	    --around build/$(word 2,$(ring_$*)) -o build/ring_$*

# ------------------------------------------------------------------------------
# Sub-blocks of ldo_fvf
# ------------------------------------------------------------------------------

# every sub-block is signed off alone before the block is run
PARTS := bias ea gate_driver tails pass divider comp fvf detector

parts: $(foreach part,$(PARTS),build/$(part).gds) build/fvf_dnw_psub.gds

$(foreach part,$(PARTS) ldo_fvf,build/$(part).gds): build/%.gds: $(SOURCES) $(wildcard adaptivetiles/blocks/ldo_fvf/*.py) | install
	$(PYTHON) -m adaptivetiles block $* -o build/$*

build/fvf_dnw_psub.gds: build/fvf.gds
	$(PYTHON) -m adaptivetiles ring --kind psub+dnw --around build/fvf

# the regulator, from source; its whole-block sign-off comes with its layout
block: build/ldo_fvf.gds

# ------------------------------------------------------------------------------
# gm/ID tables and pictures
# ------------------------------------------------------------------------------

# gm/ID tables of the kit devices, cached in build/gmid by input hash
gmid: install
	$(PYTHON) -m adaptivetiles gmid build

# pictures of the docs, committed; remade by hand after a drawing change
figures: build/eapair.gds
	$(PYTHON) doc/figures/layout_png.py build/eapair.gds doc/figures/eapair.png

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: tiles parts block
	signoff run signoff/tiles.toml
	signoff run signoff/ldo_parts.toml
	signoff run signoff/ldo_fvf.toml

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
