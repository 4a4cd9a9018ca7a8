# Reads an SDF written by sta.tcl back onto the netlist in a fresh OpenSTA.
# Environment: GATES_LIB, FLOPS_LIB, NETLIST, SDF.
read_liberty $::env(GATES_LIB)
read_liberty $::env(FLOPS_LIB)
read_verilog $::env(NETLIST)
link_design registers
read_sdf $::env(SDF)
report_annotated_delay -report_unannotated -max_lines 20
report_annotated_check -setup -hold -report_unannotated -max_lines 20
