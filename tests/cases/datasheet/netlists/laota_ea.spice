* laota_ea, stand-in for the extracted netlist
