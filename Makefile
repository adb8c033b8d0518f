# Ulura recording channel
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
BENCH ?= channel
CORNER ?= tt
SAMPLES ?= 0

.PHONY: main test tcl-test signoff layout layout_png hand review review-crossings review-endcodes review-ramp model-records datasheet clean

# the channel at the typical corner, with the trim search, printing its figures
main:
	$(SIGNOFF) sim signoff/ulura.toml channel --corner tt

# the measurement tests, then every configuration in signoff/
test: tcl-test signoff

tcl-test:
	tclsh tests/tcl/all.tcl

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the drawn ota core, from the kit's device generators
layout: build/gds/ulura_ota_core.gds

build/gds/ulura_ota_core.gds: layout/ota_core.tcl
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_core.tcl </dev/null
	test -s $@

# picture of the drawn core for the documents
layout_png: doc/ota_core_layout.png

doc/ota_core_layout.png: build/gds/ulura_ota_core.gds scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=$@

# one plain deck by hand at the default code 8, outside the sign-off tool
build/hand/models.spice:
	mkdir -p build/hand
	printf '%s\n' '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	  '.temp 27' '.param vdd=1.5' '.option gmin=1e-15' > $@
	printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' > build/hand/.spiceinit

hand: build/hand/models.spice
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/build/hand ngspice -b $(BENCH).sp

# design review runs longer than CI, recorded in doc/review
review:
	tclsh scripts/review.tcl $(CORNER) $(SAMPLES)

review-crossings:
	tclsh scripts/review_held.tcl crossings

review-endcodes:
	tclsh scripts/review_held.tcl endcodes

# the 100 ms supply ramp at every corner, recorded in doc/review/ramp100.txt
review-ramp:
	tclsh scripts/review_ramp.tcl

# thd and long noise records on the real-number model, typical corner
model-records:
	python3 scripts/model_records.py --corner tt

# datasheet table and plots from the last sign-off run; matplotlib goes into a venv of its own
datasheet: build/venv/bin/python
	tclsh scripts/datasheet_table.tcl
	build/venv/bin/python scripts/datasheet_plots.py

build/venv/bin/python:
	python3 -m venv --system-site-packages build/venv
	build/venv/bin/python -m pip install --quiet matplotlib

clean:
	rm -rf build spec
