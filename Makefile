# ----------------------------------------------------------------------
# Makefile    Characterisation targets a cell, corner and group
# ----------------------------------------------------------------------

CORNER  ?= typ_1p20V_25C
WORKERS ?= $(shell nproc)
CELLS   := $(shell tclsh bin/ixora cells $(CORNER) -order cost)
SAMPLE_CELLS := $(shell tclsh bin/ixora cells $(CORNER) -profile sample)
PROGRAM := build/bin/ixora_workers
NGSPICE_INCLUDE ?= /usr/local/include/ngspice

.PHONY: lib sample test clean-run FORCE
.DELETE_ON_ERROR:

# Library of a corner, written to liberty/. The cells run one after
# another, costliest first, each from one model load with WORKERS
# workers; a cell whose groups are saved with the current key is
# skipped without a load.
lib: $(PROGRAM)
	for cell in $(CELLS); do \
	    bin/ixora char $$cell $(CORNER) -workers $(WORKERS) || exit 1; \
	done
	bin/ixora write $(CORNER) -out liberty/ixora_$(CORNER).lib

# One cell, e.g. make build/run/typ_1p20V_25C/sg13g2_dlhq_1/.done
$(foreach cell,$(CELLS),build/run/$(CORNER)/$(cell)/.done): build/run/$(CORNER)/%/.done: $(PROGRAM) FORCE
	bin/ixora char $* $(CORNER) -workers $(WORKERS)
	touch $@

# The worker program links libngspice at run time. No -march=native:
# the system compiler miscompiles under it on this machine.
$(PROGRAM): lib/ixora/spice/workers.c
	@mkdir -p $(dir $@)
	cc -O2 -Wall -Wextra -I$(NGSPICE_INCLUDE) -o $@ $< -ldl

# CI sample: fixed grid points, no refinement, each cell from one load
# with two workers.
sample: build/liberty/ixora_sample_$(CORNER).lib

build/liberty/ixora_sample_$(CORNER).lib: $(PROGRAM) FORCE
	for cell in $(SAMPLE_CELLS); do \
	    bin/ixora char $$cell $(CORNER) -profile sample -workers 2 || exit 1; \
	done
	bin/ixora write $(CORNER) -profile sample -out $@

test: $(PROGRAM)
	tclsh tests/all.tcl

clean-run:
	rm -rf build/run

FORCE:
