# xschem set-up for the deskew DLL cells: the project's ASAP7 device symbols (cells/sym),
# then xschem's stock devices (pins, labels, ideal R and C).
set cells_dir [file dirname [info script]]
set XSCHEM_LIBRARY_PATH "$cells_dir:$cells_dir/sym:${XSCHEM_SHAREDIR}/xschem_library/devices"
# Emit a real .subckt line for the top cell, so the netlist is a subcircuit ngspice can include.
set top_is_subckt 1
set spiceprefix 1
