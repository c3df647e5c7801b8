* made-up extracted netlist
