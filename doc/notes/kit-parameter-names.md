# Parameter names that break the kit

A deck with global parameters named wn, ln, lp and similar failed inside the kit's
models (Undefined parameter swx_nrds), and a .param line inside a .subckt holding
several brace expressions was read as '$'. Sizes are now written inline on each
device and subcircuit parameters use whole words (slices, scale, notas).
