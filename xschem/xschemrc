# ----------------------------------------------------------------------------
# xschemrc    Project setup on top of the kit's xschemrc
# ----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set env(PDK) ihp-sg13g2

set kit_rc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $kit_rc]} {
  puts stderr "xschemrc: kit xschemrc not found: $kit_rc"
  exit 1
}
source $kit_rc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist options
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
