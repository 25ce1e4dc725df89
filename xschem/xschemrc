# ============================================================================
# xschemrc : xschem settings of the taftile schematics
# ============================================================================

set project_dir [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Symbol search path
# ----------------------------------------------------------------------------

# xschem/ holds the symbols of the drawn subcircuits (otra.sym beside
# otra.sch), xschem/symbols those typed out from cells/*.toml.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $project_dir
append XSCHEM_LIBRARY_PATH :$project_dir/symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# The top schematic is written as a .subckt. Its pins follow the pin order
# of NAME.sym when one lies beside NAME.sch, and otherwise the sim_pinnumber
# of its ipin, opin and iopin instances.
set netlist_type      spice
set top_is_subckt     1
set flat_netlist      0
set split_files       0
set local_netlist_dir 0

# Without a display the netlister's errors and warnings reach only the
# --log file, and only with this setting.
set show_infowindow_after_netlist always
