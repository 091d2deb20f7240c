Cowbalo core ac: gain of cowbalo_lna alone into its mixer load, 0.4 to 2.5 GHz
* Only cowbalo_lna is listed in the core's configuration, so the mixer's
* schematic netlist is included here.
.include ../build/netlists/mixer_quad.spice
.include harness.sp
.include ac_sweep.sp
.end
