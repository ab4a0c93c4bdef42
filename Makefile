# ----------------------------------------------------------------------
# Makefile    Characterisation targets a cell, corner and group
# ----------------------------------------------------------------------

CORNER ?= typ_1p20V_25C
CELLS  := $(shell tclsh bin/ixora cells $(CORNER))
SAMPLE_GROUPS := $(shell tclsh bin/ixora groups $(CORNER) -profile sample)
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

# CI sample: fixed grid points, no refinement. One process a table
# group, so that both cores share the long scan flop tables.
sample: build/liberty/ixora_sample_$(CORNER).lib

build/liberty/ixora_sample_$(CORNER).lib: $(foreach group,$(SAMPLE_GROUPS),build/run/sample_$(CORNER)/$(group).result)
	bin/ixora write $(CORNER) -profile sample -out $@

build/run/sample_$(CORNER)/%.result: FORCE
	bin/ixora char $(word 1,$(subst /, ,$*)) $(CORNER) -profile sample $(word 2,$(subst /, ,$*))

test:
	tclsh tests/all.tcl

clean-run:
	rm -rf build/run

FORCE:
