VENV := .venv
PY := $(VENV)/bin/python
# The package and the layout scripts run from this tree, not from the path that the editable install names, so that
# a copy of the tree with a planted fault builds its own views.
RUN := PYTHONPATH=. $(PY)
SIZES := design/gmc_lpf.sizes.toml
SPEC := specs/gmc_lpf.toml
CELLS := ota_gm1 ota_gm2 bias_gm gmc_lpf
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=schematics/%.sch)

.PHONY: all size sizes bench tables build/tables test venv schematics build/schematics netlists layout views signoff compare clean pdk

all: size

pdk:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must name the folder that holds sky130A"; exit 1; }

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,layout]'
	touch $@

size: venv
	$(RUN) -m zarif_sizer.cli size $(SPEC) --out build/sized

# the committed sizes and predicted figures are the main job's output
sizes: size
	cp build/sized/gmc_lpf.sizes.toml build/sized/gmc_lpf.predicted.toml design/

# the main job five times on one core, and the median of its wall times
bench: venv
	$(PY) benchmarks/main_job.py --spec $(SPEC) --out build/bench --runs 5

tables: pdk venv
	$(PY) -m zarif_sizer.characterise --out zarif_sizer/tables --work build/tables/work

# the same tables made again apart, for sign-off to compare with the committed ones
build/tables: pdk venv
	$(PY) -m zarif_sizer.characterise --out build/tables/out --work build/tables/work

test: venv netlists
	$(PY) -m pytest -q

schematics: venv
	$(RUN) -m zarif_sizer.cli emit $(SIZES) --schematics schematics

# the same schematics written apart, for sign-off to compare with the committed ones
build/schematics: venv
	$(RUN) -m zarif_sizer.cli emit $(SIZES) --schematics build/schematics

# xschem exits 1 without a ~/.xschem folder, and finds the cells' own symbols through XSCHEM_USER_LIBRARY_PATH
netlists: pdk venv
	mkdir -p build/netlist $(HOME)/.xschem
	for cell in $(CELLS); do \
	  XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/schematics xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
	    -o build/netlist schematics/$$cell.sch || exit 1; \
	  test -s build/netlist/$$cell.spice || { echo "xschem wrote no netlist of $$cell"; exit 1; }; \
	done

layout: pdk venv
	$(RUN) layout/place.py devices --sizes $(SIZES) --out build/layout/devices.txt
	DEVICE_LIST=build/layout/devices.txt DEVICE_DIR=build/layout/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(RUN) layout/place.py place --sizes $(SIZES) --devices build/layout/devices --out build/gds

views: build/schematics build/tables netlists layout

signoff: views
	signoff run signoff/gmc_lpf.toml

# the committed prediction against the last sign-off run in build/signoff
compare: venv
	$(RUN) -m zarif_sizer.cli compare

clean:
	rm -rf build
