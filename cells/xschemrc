# Opens the cells of this folder with the IHP SG13G2 symbols and models.
# The kit's xschemrc builds its paths from PDK_ROOT and PDK, so a value left
# over from another kit must not reach it.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
