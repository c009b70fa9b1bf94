source [file join [file dirname [info script]] wistick.tcl]
wistick_dont_touch 1
