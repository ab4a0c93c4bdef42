# ----------------------------------------------------------------------
# setup.tcl    Common set-up sourced by every test file
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

set ::project [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::project lib]
package require ixora

set ::cases [file join $::project tests cases]
set ::fixtures [file join $::project tests fixtures]
set ::kit_lib_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set ::kit_typ_lib [file join $::kit_lib_dir sg13g2_stdcell_typ_1p20V_25C.lib]

proc scratch_dir {name} {
    set path [file join $::project build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}
