# ----------------------------------------------------------------------------
# xschemrc  Pawref xschem set-up over the kit's
# ----------------------------------------------------------------------------

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Leaf cells are netlisted as subcircuits for the hand-written top level
set top_is_subckt 1
