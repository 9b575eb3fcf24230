# Every placed cell of the final layout, fillers too, for the transistor-level benches
read_db $::env(REDVANE_RESULTS)/6_final.odb
write_verilog $::env(REDVANE_NETLIST)
