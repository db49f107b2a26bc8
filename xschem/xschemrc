# xschemrc of the ocobleed project. Symbols are found in this folder first, then in xschem's own devices
# library, then in the kit's xschem library where PDK_ROOT names a kit that has one.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
if {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
}
