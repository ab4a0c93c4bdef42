# ----------------------------------------------------------------------
# pkgIndex.tcl    Package index of ixora-latch
# ----------------------------------------------------------------------

package ifneeded ixora 0.1 [list source [file join $dir ixora.tcl]]
