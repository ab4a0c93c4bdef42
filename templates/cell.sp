* ixora-latch characterisation deck: {cell} at {corner}
* ----------------------------------------------------------------------
* cell.sp    Kit cell with a source on every input
* ----------------------------------------------------------------------
.lib {models} {section}
.include sg13g2_stdcell.spice
.temp {temperature}
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9 klu noinit
xdut {ports} {cell}
vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
{loads}
.end
