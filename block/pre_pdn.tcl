# global_connect skips dont_touch instances (ODB-0383), which would leave every wistick VDD and VSS pin
# without a net, so dont_touch is lifted for the power grid and set again after it
source [file join [file dirname [info script]] wistick.tcl]
wistick_dont_touch 0
