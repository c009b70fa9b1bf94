# wistick cells in an OpenROAD flow: keep every instance as placed by the netlist, and let the power grid reach it

proc wistick_instances {} {
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[string match "wi_*" [[$inst getMaster] getName]]} {
            lappend found $inst
        }
    }
    return $found
}

proc wistick_dont_touch {flag} {
    foreach inst [wistick_instances] {
        $inst setDoNotTouch $flag
    }
    puts "wistick: dont_touch $flag on [llength [wistick_instances]] instances"
}
