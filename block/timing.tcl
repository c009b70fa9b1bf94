# worst setup and hold slack of the routed wi_block through the wistick cells, at one corner
# usage: sta -exit block/timing.tcl with CORNER, KIT_LIB, WISTICK_LIB and BLOCK set in the environment
foreach name {CORNER KIT_LIB WISTICK_LIB BLOCK} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set block $::env(BLOCK)

read_liberty $::env(KIT_LIB)
read_liberty $::env(WISTICK_LIB)
read_verilog $block/6_final.v
link_design wi_block
read_spef $block/6_final.spef
read_sdc $block/6_final.sdc
set_propagated_clock [all_clocks]

set cells [get_cells -hierarchical -filter "ref_name =~ wi_*"]
if {[llength $cells] == 0} {
    puts stderr "timing: no wistick instance in $block/6_final.v"
    exit 1
}
set pins [get_pins -of_objects $cells]

proc worst {kind args} {
    set paths [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} {
        puts stderr "timing: no $kind path"
        exit 1
    }
    return [format %.3f [get_property [lindex $paths 0] slack]]
}

puts "$::env(CORNER) wistick_instances [llength $cells]"
puts "$::env(CORNER) setup_slack_ns [worst max] through_wistick [worst max -through $pins]"
puts "$::env(CORNER) hold_slack_ns [worst min] through_wistick [worst min -through $pins]"
report_checks -path_delay max -through $pins -format full_clock_expanded -digits 3
report_checks -path_delay min -through $pins -format full_clock_expanded -digits 3
