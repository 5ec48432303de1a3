# ------------------------------------------------------------------------------
# pdn.tcl   supply grid of the plumb-delay block
# ------------------------------------------------------------------------------

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Core grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.62} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {19.20} -offset {4.80}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.20} -pitch {13.44} -offset {3.36} \
  -extend_to_boundary

add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
