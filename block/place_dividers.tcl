# Floorplan step (FOOTPRINT_TCL): tspc_div2_1 abuts rzv_div2_1 in one row, so that
# the clock net from rzv_div2_1 Q to tspc_div2_1 CLK stays within the 4 fF
# max_capacitance of Q. Global placement keeps FIRM instances where they are.
set row_y 26.46
place_inst -name u_rzv -origin [list 23.04 $row_y] -orientation R0 -status FIRM
place_inst -name u_tspc_div -origin [list [expr 23.04 + 5.76] $row_y] -orientation R0 -status FIRM
