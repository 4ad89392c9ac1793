# esd_metal rejected for not reading the netlist

The first esd_metal bench read only the built GDS and the project's netlists. signoff ran it as a
command bench and refused every figure, because a command must read $SIGNOFF_NETLIST, so that
its figures belong to the circuit under test. Both own rows then read "not measured", and the
planted fault half_drain_vias could not be caught, since esd_path_resistance failed on the clean
design too.

The walk does depend on the circuit: it shares the zap evenly over the drawn drain islands. The
bench now counts the devices of clamp_n and clamp_p in $SIGNOFF_NETLIST and fails unless each
clamp has four extracted devices round every island that the walk found.

The rail clamp's walk first took 53 s, because every window of the GDS merged its whole layer
again. The layers are now merged once, and a window reads only the shapes that touch it through
the layout's spatial index. The walk takes under a second and prints the same segments.
