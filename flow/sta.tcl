# Final timing of dactyl_ctrl after the stock flow: the routed design (6_final.odb) with its
# extracted parasitics (6_final.spef, OpenRCX), one Liberty corner loaded alone, under
# flow/constraints.sdc (its 5% derate included), the clocks propagated through the built trees.
# Run by flow/run.sh as
#   openroad -no_init -exit flow/sta.tcl
# with STA_RESULTS (the flow's results folder), STA_LIB, STA_SDC and STA_CORNER set. meas/flow.py
# reads the lines it prints:
#   dactyl_sta_end corner=C check=setup|hold kind=K slack_ns=X pin=P     one a timed endpoint
#   dactyl_sta_unconstrained pin=P                                        one an untimed endpoint
#   dactyl_sta_done corner=C
#
# Setup at a transparent latch: OpenSTA gives a latch's D a slack of 0 whenever the data arrive in
# its open phase (it borrows), and times the rest of the path from Q onwards. The margin left at
# such a D is how much later the data could still come, the latch's max time borrow (its open phase
# less its setup time, the clock latencies counted) less the time it borrowed; that is the figure
# printed for it (kind latch_borrow). A latch whose data come before it opens keeps its own slack
# (kind latch), as does every other endpoint (output, gate: a clock gate's enable).
foreach v {STA_RESULTS STA_LIB STA_SDC STA_CORNER} {
    if {![info exists ::env($v)]} { puts stderr "sta.tcl: $v is not set"; exit 1 }
}
set corner $::env(STA_CORNER)
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# the worst paths, for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc kind_of {pe} {
    if {[$pe is_latch_check]} { return latch }
    if {[$pe is_output_delay]} { return output }
    if {[$pe is_gated_clock]} { return gate }
    return check
}

proc ns {t} { return [sta::format_time $t 4] }

# Collect every endpoint first: a report_checks frees the path ends that find_timing_paths returned.
set rows {}
foreach {check minmax} {setup max hold min} {
    set ends [find_timing_paths -path_delay $minmax -group_path_count 100000 \
                  -endpoint_path_count 1 -unique_paths_to_endpoint]
    if {[llength $ends] == 0} { puts stderr "sta.tcl: no $check paths"; exit 1 }
    foreach pe $ends {
        lappend rows [list $check [kind_of $pe] [ns [$pe slack]] [get_full_name [$pe pin]]]
    }
}
foreach row $rows {
    lassign $row check kind slack pin
    if {$check eq "setup" && $kind eq "latch"} {
        sta::redirect_string_begin
        report_checks -to [get_pins $pin] -path_delay max -digits 4
        set rep [sta::redirect_string_end]
        if {[regexp {max time borrow\s+(-?[0-9.]+)} $rep -> maxb] &&
            [regexp {actual time borrow\s+(-?[0-9.]+)} $rep -> actb]} {
            set kind latch_borrow
            set slack [format %.4f [expr {$maxb - $actb}]]
        }
    }
    puts "dactyl_sta_end corner=$corner check=$check kind=$kind slack_ns=$slack pin=$pin"
}

# every endpoint must be timed; an untimed one is listed (the gated clocks WCLK and RCLK are
# clocks for the decoder, with nothing to time at this block's edge)
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set setup_rep [sta::redirect_string_end]
set in_list 0
foreach line [split $setup_rep "\n"] {
    if {[regexp {unconstrained endpoints} $line]} { set in_list 1; continue }
    if {$in_list && [regexp {^\s+(\S+)\s*$} $line -> p]} {
        puts "dactyl_sta_unconstrained pin=$p"
    } else {
        set in_list 0
    }
}
puts "dactyl_sta_done corner=$corner"
