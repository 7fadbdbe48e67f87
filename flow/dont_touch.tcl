# Freeze the netlist as written, before the floorplan's timing repair runs.
# The resizer would treat ling drives as interchangeable, and buffer removal
# would drop the kit buffers of the chain.
set_dont_touch [get_nets *]

# Connect the supplies before the instances are frozen: global_connect skips
# an instance that is dont_touch, and the supplies must stay free for it.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
