read_lef $::env(TECH_LEF)
read_lef [file join [file dirname [info script]] floorplan.lef]
read_verilog $::env(NETLIST)
link_design top

set utilization $::env(UTILIZATION)
set platform [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] flow platform]
source [file join $platform config.tcl]
source [file join $platform floorplan.tcl]
