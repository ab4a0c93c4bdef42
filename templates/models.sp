* ixora-latch kit models and cells of {corner}
* ----------------------------------------------------------------------
* models.sp    Kit models, cells and temperature of a corner
* ----------------------------------------------------------------------
.lib {models} {section}
.include {netlist}
.temp {temperature}
