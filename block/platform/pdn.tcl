# global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Our cells wire in Metal2, and a via stack that lands on a rail inside the core shorts whatever
# Metal2 the cell has there. The rails are therefore joined only by a ring in the core margin.
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_ring -grid grid -layers {Metal5 Metal4} -widths 1.2 -spacings 0.6 -core_offsets 0.6
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
