# ------------------------------------------------------------------------------
# setRC.tcl   wire parasitics from the kit's platform
# ------------------------------------------------------------------------------

# Detailed placement reads this file from the platform folder by name.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
