# ----------------------------------------------------------------------
# Makefile    Characterisation targets a cell, corner and group
# ----------------------------------------------------------------------

CORNER ?= typ_1p20V_25C
CELLS  := $(shell tclsh bin/ixora cells $(CORNER))
SAMPLE := $(shell tclsh bin/ixora cells $(CORNER) -profile sample)
RUN    := build/run/$(CORNER)

.PHONY: lib sample test clean-run FORCE
.DELETE_ON_ERROR:

# library of a corner, committed under liberty/
lib: liberty/ixora_$(CORNER).lib

liberty/ixora_$(CORNER).lib: $(foreach cell,$(CELLS),$(RUN)/$(cell)/.done)
	bin/ixora write $(CORNER) -out $@

# One cell, one ngspice process. The target always runs, because a saved
# group is reused only while its key matches the sources and the kit.
$(RUN)/%/.done: FORCE
	bin/ixora char $* $(CORNER)
	touch $@

# one table group in a process of its own, for development; it counts
# as a model load of the cell, e.g.
#   make build/run/typ_1p20V_25C/sg13g2_dlhq_1/setup_D_GATE.result
build/run/%.result:
	bin/ixora char $(word 2,$(subst /, ,$*)) $(word 1,$(subst /, ,$*)) $(word 3,$(subst /, ,$*))

# CI sample: fixed grid points, no refinement
sample: build/liberty/ixora_sample_$(CORNER).lib

build/liberty/ixora_sample_$(CORNER).lib: $(foreach cell,$(SAMPLE),build/run/sample_$(CORNER)/$(cell)/.done)
	bin/ixora write $(CORNER) -profile sample -out $@

build/run/sample_$(CORNER)/%/.done: FORCE
	bin/ixora char $* $(CORNER) -profile sample
	touch $@

test:
	tclsh tests/all.tcl

clean-run:
	rm -rf build/run

FORCE:
