* laota_pair, stand-in for the extracted netlist
