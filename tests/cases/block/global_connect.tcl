# a netlist through the flow's dont_touch and the platform's global connection, with block/pre_pdn.tcl and
# block/post_pdn.tcl around the connection when HOOK is 1
set repository [file normalize [file join [file dirname [info script]] .. .. ..]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach cell {wi_maj3_1 wi_dlyflt_1} {
    read_lef $repository/lef/$cell.lef
}
read_verilog $::env(NETLIST)
link_design wi_block
initialize_floorplan -die_area {0 0 100 100} -core_area {10 10 90 90} -site CoreSite

source $repository/block/pre_floorplan.tcl
if {$::env(HOOK)} {
    source $repository/block/pre_pdn.tcl
}

# as the platform's pdn.tcl
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

if {$::env(HOOK)} {
    source $repository/block/post_pdn.tcl
}
write_db $::env(OUT)
