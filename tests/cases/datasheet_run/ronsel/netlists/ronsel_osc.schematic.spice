* made-up schematic netlist
