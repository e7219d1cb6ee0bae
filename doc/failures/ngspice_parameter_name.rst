Subcircuit parameter named like an ngspice function
===================================================

Seen while sizing the clock driver: ngspice stopped with "Undefined parameter
[swx_nrds]".

Cause. A subcircuit parameter was named ln, which is a built-in function of
ngspice, so the kit's expressions that use it no longer parsed.

Fix. Parameters of the project's subcircuits never take the name of an
ngspice function.
