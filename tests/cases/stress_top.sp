stress netlist case
.include stress_cells.spice
xdut out vdd in top
.end
