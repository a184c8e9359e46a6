"""Channel ladders: the fit to their targets and the netlist generator (link_short.sp, link_long.sp beside them)."""
