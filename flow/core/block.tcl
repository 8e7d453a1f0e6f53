# Place and route core_block from the core cells with no resizer, clock tree or synthesis.
# The environment gives TECH_LEF, LEFS (the site LEF first), LIBERTY, NETLIST and OUT.

foreach name {TECH_LEF LEFS LIBERTY NETLIST OUT} {
  if {![info exists ::env($name)]} {
    puts "block: $name is not set"
    exit 1
  }
}
set out $::env(OUT)

# LIBRARY AND NETLIST
read_lef $::env(TECH_LEF)
foreach lef $::env(LEFS) {
  read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design core_block

# FLOORPLAN
# The core starts on a whole site and a whole row height, which is eleven Metal1 pitches, so the
# cells' tracks are the block's.
initialize_floorplan -site itSite -die_area {0 0 26.88 32.34} -core_area {2.88 4.62 24.00 27.72}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
tapcell -tapcell_master it_tap -distance 10

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 9.60 -offset 3.36
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# PINS
source [file join [file dirname [info script]] pins.tcl]
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACEMENT
global_placement -density 0.6
detailed_placement
filler_placement it_fill
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1
check_antennas -verbose
check_placement -verbose

# RESULTS
report_design_area
write_db $out/core_block.odb
write_def $out/core_block.def
