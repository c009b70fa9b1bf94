# the flow's remove_buffers takes wi_dlyflt_1 (Y = A) for a buffer, and repair_timing may swap cells that it
# finds equivalent, so every wistick instance is kept as the netlist has it
source [file join [file dirname [info script]] wistick.tcl]
wistick_dont_touch 1
