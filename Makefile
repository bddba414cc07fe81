# sugarcells: build every view from source and sign off the converter.
#   make        build, run signoff on the converter, print signoff/pending
#   make test   unit tests, then the same, then the checks on signoff's figures, then the gallery
#   make gallery  build the gallery of primitives (MIM arrays, MOS devices, pairs, mirrors) and run its own sign-off
#   make studies  the model studies, device figures and error budget, with their plots
#   make bench-shares  the error budget's shares of the OTA's gain curve and settling, after make

PYTHON ?= python3
VENV := .venv
VENV_HDL21 := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL21 := $(VENV_HDL21)/bin/python
CONFIG := signoff/negbeta_adc.toml
GALLERY_CONFIG := signoff/primitives.toml

CELLS := cap_array
# cells that have a schematic and no layout yet
SCHEMATIC_ONLY := ota
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice) $(SCHEMATIC_ONLY:%=build/netlists/%.spice)
SOURCES := $(wildcard sugarcells/*.py sugarcells/*/*.py)

GALLERY := $(basename $(notdir $(wildcard cells/gallery/*.toml)))
GALLERY_GDS := $(GALLERY:%=build/gds/%.gds)
GALLERY_NETLISTS := $(GALLERY:%=build/netlists/%.spice)

.PHONY: all build signoff test unit check-figures check-ota check-centroid picture studies venv clean

all: signoff

venv: $(VENV)/done $(VENV_HDL21)/done

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# hdl21 7.0.0 installs on Python 3.11 and 3.12 only, which need not be python3
$(VENV_HDL21)/done: requirements-hdl21.txt scripts/hdl21_python.sh
	rm -rf $(VENV_HDL21)
	python=$$(sh scripts/hdl21_python.sh) && $$python -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

build: $(GDS) $(NETLISTS)

build/gds/%.gds: cells/%.toml $(SOURCES) $(VENV)/done
	$(PY) -m sugarcells.layout $< $@

build/netlists/%.spice: cells/%.toml $(SOURCES) $(VENV_HDL21)/done
	$(PY_HDL21) -m sugarcells.netlist $< $@

$(GALLERY_GDS): build/gds/%.gds: cells/gallery/%.toml $(SOURCES) $(VENV)/done
	$(PY) -m sugarcells.layout $< $@

$(GALLERY_NETLISTS): build/netlists/%.spice: cells/gallery/%.toml $(SOURCES) $(VENV_HDL21)/done
	$(PY_HDL21) -m sugarcells.netlist $< $@

# signoff's verdict is its exit code; the pending list is printed either way
signoff: build
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the gallery of primitives, built and signed off apart from the converter
.PHONY: gallery
gallery: $(GALLERY_GDS) $(GALLERY_NETLISTS)
	signoff run $(GALLERY_CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done $(VENV_HDL21)/done
	$(PY) -m pytest -q tests

# the bench's figures at tt: Ci and Ck against the kit's capacitance per area, every plate
# figure against a sum over the extracted netlist, and array_input's errors over the samples
# against the model on cap_weights' group weights of the same samples
TT_LOG := build/signoff/negbeta_adc/spec/cap_weights/tt/run.log
check-figures: $(VENV)/done
	$(PY) -m sugarcells.checks.hand_capacitance $(TT_LOG) cells/cap_array.toml
	$(PY) -m sugarcells.checks.netlist_sum $(TT_LOG) build/signoff/negbeta_adc/netlists/cap_array.spice cells/cap_array.toml
	$(PY) -m sugarcells.checks.input_mismatch build/signoff/negbeta_adc/spec --samples 30

# the OTA benches' figures: the greatest gain against the error budget at every corner, the
# gain and settling at tt against hand calculations, the currents beside the budget's
check-ota: $(VENV)/done
	$(PY) -m sugarcells.checks.ota_hand build/signoff/negbeta_adc/spec cells/ota.toml cells/cap_array.toml build/signoff/negbeta_adc/netlists/cap_array.spice

# every group's centroid at the array centre, from the layout's own connectivity
check-centroid: build/gds/cap_array.gds $(VENV)/done
	$(PY) -m sugarcells.checks.centroid build/gds/cap_array.gds

# nfets in closed p+ tap rings and pfets in closed n+ ones, in each GDS of build/gds
.PHONY: check-rings
check-rings: $(GDS) $(GALLERY_GDS) $(VENV)/done
	$(PY) -m sugarcells.checks.rings build/gds

test: unit
	$(MAKE) check-centroid
	$(MAKE) check-rings
	$(MAKE) signoff
	$(MAKE) check-figures
	$(MAKE) check-ota
	$(MAKE) gallery

picture: doc/cap_array.png

doc/cap_array.png: build/gds/cap_array.gds scripts/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r scripts/layout_png.py

# the model studies and the error budget print their figures and redraw doc/studies/*.png
studies: $(VENV)/done
	$(PY) studies/model/bit_length.py
	$(PY) studies/model/decoders.py
	$(PY) studies/model/plots.py
	$(PY) studies/devices/run.py
	$(PY) studies/budget/errors.py
	$(PY) studies/budget/sample_step.py
	$(PY) studies/budget/columns.py
	$(PY) studies/budget/cases.py
	$(PY) studies/budget/plots.py

# the error budget's shares of the OTA's gain curve and of its settling beyond a common factor,
# from the ota_dc and ota_settling logs of the last signoff run
.PHONY: bench-shares
bench-shares: $(VENV)/done
	$(PY) studies/budget/gain_curve.py build/signoff/negbeta_adc/spec
	$(PY) studies/budget/settling.py build/signoff/negbeta_adc/spec

clean:
	rm -rf build spec

# cap_weights over SAMPLES mismatch samples at tt, outside CI, and a report of its
# figures against their rows in build/mc/report.md
SAMPLES ?= 300
MC_CORES ?= 2
.PHONY: mc
mc: build $(VENV)/done
	signoff sim $(CONFIG) cap_weights --samples $(SAMPLES) --corner tt -j $(MC_CORES) --out build/mc; status=$$?; \
	$(PY) scripts/mc_report.py build/mc/spec build/mc/report.md "make mc SAMPLES=$(SAMPLES)" || status=$$?; \
	exit $$status
