# Project xschemrc
# xschem sources this file in place of ~/.xschem/xschemrc when it is started from this folder.

# Pin the kit
# The kit's xschemrc takes its models, symbols and menus from $PDK, so a shell set up for another
# kit would netlist these schematics against the wrong one.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "xschemrc: PDK_ROOT must name the folder that holds ihp-sg13g2"
}
set ::env(PDK) ihp-sg13g2
set kit_rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file isfile $kit_rc]} {
  error "xschemrc: no kit xschemrc at $kit_rc"
}
source $kit_rc

# Add the cells
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] cells]
