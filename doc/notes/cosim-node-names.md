# Trim logic cosimulation netlist

The first trim_logic subcircuit named its digital nodes after the ports (cal, done, ready). ngspice node names are not case sensitive, so each digital node was the analog port of the same name, the bridges were shorted onto themselves and every output stayed at the undefined level. The digital nodes now carry a _d suffix.

vlnggen names the shared library after the first source ending in .v. With SystemVerilog sources only it writes a file named .so, which the cosim rule renames to trim_logic.so.
