# Ulura recording channel
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
BENCH ?= channel
CORNER ?= tt
SAMPLES ?= 0

.PHONY: main test tcl-test signoff hand review clean

# the channel at the typical corner, with the trim search, printing its figures
main:
	$(SIGNOFF) sim signoff/ulura.toml channel --corner tt

# the measurement tests, then every configuration in signoff/
test: tcl-test signoff

tcl-test:
	tclsh tests/tcl/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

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

clean:
	rm -rf build spec
