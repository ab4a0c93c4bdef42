# ----------------------------------------------------------------------
# setup.tcl    Common set-up sourced by every test file
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

set ::project [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::project lib]
package require ixora

set ::cases [file join $::project tests cases]
set ::typ_corner [ixora::char::corner typ_1p20V_25C]
set ::kit_typ_lib [ixora::char::kit_file $::typ_corner liberty]
set ::kit_lib_dir [file dirname $::kit_typ_lib]

proc scratch_dir {name} {
    set path [file join $::project build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}
