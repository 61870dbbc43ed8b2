#!/usr/bin/env tclsh
# ============================================================================
# logic_flow.tcl   place and route of sar_logic, then its timing
# ============================================================================
# tclsh runs the stock flow and then this same file in one openroad session
# for each corner, which takes the branch below with its own commands.

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
set lib_dir  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners  {slow fast}
array set corner_lib {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

# ============================================================================
# Timing at one corner (inside openroad)
# ============================================================================
if {[info commands read_db] ne ""} {
    set corner  $::env(LOGIC_FLOW_CORNER)
    set results $::env(LOGIC_FLOW_RESULTS)

    read_db $results/6_final.odb
    read_liberty $lib_dir/$corner_lib($corner)
    read_sdc $flow_dir/sar_logic.sdc
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    # layout
    set block [ord::get_db_block]
    set unit  [$block getDbUnitsPerMicron]
    set die   [$block getDieArea]
    set cells 0
    foreach inst [$block getInsts] {
        if {![[$inst getMaster] isFiller]} { incr cells }
    }
    puts [format "layout: %d cells, die %.2f um x %.2f um" $cells \
        [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}]]

    # checks
    puts "section parasitics"
    report_parasitic_annotation -report_unannotated
    puts "section constraints"
    check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    puts "section electrical"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "section antennas"
    check_antennas

    # worst paths
    foreach delay {max min} {
        puts "section path $delay"
        report_checks -path_delay $delay -group_path_count 3 -fields {slew cap fanout} -digits 3
    }

    puts "section slack"
    puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -max]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -min]]
    exit 0
}

# ============================================================================
# Stock flow
# ============================================================================
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)/orfs]
} else {
    set work $root/build/pnr
}
set results $work/results/ihp-sg13g2/sar_logic/base
set logs    $work/logs/ihp-sg13g2/sar_logic/base

# a fresh run, since make would keep the stages of an older one
foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file mkdir $work

proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        set channel [open $log]
        set lines [split [read $channel] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-40 end] "\n"]
        fail "[lindex $args 0] failed, see $log"
    }
}

set start [clock seconds]
run_logged $work/flow.log make -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$flow_dir/logic_flow.mk WORK_HOME=$work
puts "logic_flow: stock flow done in [expr {[clock seconds] - $start}] s"

foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$file] || [file size $results/$file] == 0} {
        fail "the flow left no $file"
    }
}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# the last count of the detailed router
set channel [open $logs/5_2_route.log]
set route_log [read $channel]
close $channel
set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} $route_log]
if {$counts eq ""} { fail "no violation count in $logs/5_2_route.log" }
set drc [lindex $counts end]

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------
set sections {parasitics constraints electrical antennas {path max} {path min} slack}
foreach corner $corners {
    set ::env(LOGIC_FLOW_CORNER)  $corner
    set ::env(LOGIC_FLOW_RESULTS) $results
    set log $work/timing_$corner.log
    run_logged $log openroad -no_init -no_splash -exit [info script]

    set channel [open $log]
    set report [read $channel]
    close $channel
    array unset text
    set section ""
    foreach line [split $report "\n"] {
        if {[regexp {^section (.*)$} $line -> section]} {
            set text($section) ""
        } elseif {$section ne ""} {
            append text($section) $line "\n"
        }
    }
    foreach section $sections {
        if {![info exists text($section)]} { fail "section '$section' is missing from $log" }
    }
    foreach kind {setup hold} {
        set name ${kind}_slack_${corner}_ns
        if {![regexp -line "^$name = (\\S+)$" $text(slack) -> value]
            || ![string is double -strict $value] || abs($value) > 1e3} {
            fail "no figure $name in $log"
        }
        set slack($name) $value
    }

    # every driven net annotated; the tree's dummy loads drive no net
    if {![regexp {Found (\d+) unannotated drivers} $text(parasitics)]} {
        fail "no parasitic annotation count in $log"
    }
    foreach line [split $text(parasitics) "\n"] {
        if {[regexp {^\s+(\S+/\S+)$} $line -> pin] && ![string match clkload*/Y $pin]} {
            fail "$pin has no parasitics in $log"
        }
    }

    if {[string trim $text(constraints)] ne ""} { fail "unconstrained paths in $log" }
    if {[string trim $text(electrical)] ne ""} { fail "slew, capacitance or fanout violations in $log" }
    if {![regexp {ANT-0002\] Found (\d+) net violations} $text(antennas) -> antennas]} {
        fail "no antenna count in $log"
    }
    if {![regexp -line {^layout: .*$} $report layout]} { fail "no cell count in $log" }
}

puts "sar_logic $layout"
puts "route_violations = [expr {$drc + $antennas}]"
foreach corner $corners {
    foreach kind {setup hold} {
        set name ${kind}_slack_${corner}_ns
        puts "$name = $slack($name)"
    }
}
puts "logic_flow: done in [expr {[clock seconds] - $start}] s, GDS in $results/6_final.gds"
