#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl   Icarus testbench around the model at one corner
# ============================================================================
# Usage: tclsh bench/model_bench.tcl TESTBENCH CORNER|--params FILE [--figure NAME]... [+ARG]...

set root [pwd]
source [file join $root model spice.tcl]

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
set usage "usage: model_bench.tcl TESTBENCH CORNER|--params FILE \[--figure NAME\]... \[+ARG\]..."
set rest [lassign $argv testbench]
set corner       ""
set given_params ""
set figures      {}
set plusargs     {}
while {[llength $rest] > 0} {
    set rest [lassign $rest argument]
    if {$argument eq "--figure"} {
        set rest [lassign $rest name]
        if {$name eq ""} {
            fail "--figure needs a name"
        }
        lappend figures $name
    } elseif {$argument eq "--params"} {
        set rest [lassign $rest given_params]
        if {$given_params eq ""} {
            fail "--params needs a file"
        }
    } elseif {[string match +* $argument]} {
        lappend plusargs $argument
    } elseif {$corner eq "" && ![string match -* $argument]} {
        set corner $argument
    } else {
        fail "unknown argument $argument"
    }
}
if {$testbench eq "" || ($corner eq "") == ($given_params eq "")} {
    fail $usage
}

set run_dir [env_value SIGNOFF_DIR]
set source  [file join $root bench $testbench.sv]
if {![file isfile $source]} {
    fail "no testbench $source"
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# A parameter file of the project's own needs no block run, and then the
# corner that signoff gives has no bearing.
set params [file join $run_dir model.params]
file delete -force $params
if {$given_params ne ""} {
    set given_params [file join $root $given_params]
    if {![file isfile $given_params]} {
        fail "no parameter file $given_params"
    }
    write_text $params [read_text $given_params]
    puts "parameters from [file tail $given_params], no block run"
} else {
    # signoff passes a corner header to a bench without corners too. The
    # parameters follow that header, so it must be the one this testbench is
    # meant for.
    set given [env_value SIGNOFF_CORNER]
    if {$given ne $corner} {
        fail "$testbench runs at corner $corner, and signoff gives $given"
    }
    set process [env_value SIGNOFF_PROCESS]
    set temp    [env_value SIGNOFF_TEMP]
    set header  [read_text [env_value SIGNOFF_HEADER]]
    if {![regexp -line {^\.lib\s+\S+/cornerMOSlv\.lib\s+(\S+)\s*$} $header -> section]} {
        fail "the corner header names no section of cornerMOSlv.lib"
    }
    if {$section ne "mos_$process"} {
        fail "the corner header takes $section, and corner $corner has process $process"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $header -> header_temp]
            || ![string is double -strict $header_temp] || $header_temp != $temp} {
        fail "the corner header does not set the temperature of corner $corner ($temp C)"
    }

    set params_log [file join $run_dir model_params.log]
    set failed [catch {exec tclsh [file join $root model params.tcl] $params > $params_log 2>@1}]
    foreach line [split [string trimright [read_text $params_log]] "\n"] {
        puts "params | $line"
    }
    if {$failed || ![file isfile $params]} {
        fail "the block runs for the model parameters failed, see $params_log"
    }
}

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
set vvp [compile_model $source]
set log [file join $run_dir $testbench.log]

# The noise seed is fixed unless signoff draws a sample.
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
set failed [catch {exec vvp -n $vvp +model_params=$params +model_seed=$seed {*}$plusargs > $log 2>@1}]
set text [read_text $log]
puts -nonewline $text
if {$failed} {
    fail "the Icarus run stopped with an error, see $log"
}

# Each figure is printed exactly once, as a whole number.
foreach name $figures {
    set found [regexp -all -line "^$name = \\d+\\s*$" $text]
    if {$found != 1} {
        fail "$testbench printed $name $found times, expected once"
    }
}
