# lolatch xschemrc: the kit's set-up, then this folder for the lolatch cells.
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/ihp-sg13g2]} {
  puts stderr "lolatch: PDK_ROOT must point at a folder holding ihp-sg13g2 (export PDK_ROOT=/opt/pdk)"
  exit 2
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
