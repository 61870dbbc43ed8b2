#!/usr/bin/env tclsh
# ============================================================================
# sine_sampling.tcl   sampled sine of the transistors against the model
# ============================================================================

set root [pwd]
source [file join [file dirname [info script]] spice.tcl]

set run_dir [env_value SIGNOFF_DIR]
set samples 20
set amp     0.944
set phase   0.7
set lsb     [expr {2.0 / 1024}]
set pi      3.14159265358979
set fin     [expr {441.0 / 1024 / 500e-9}]

# ----------------------------------------------------------------------------
# Held values
# ----------------------------------------------------------------------------
# Each line reads "sample K time T held V source S", K counting from 1.
proc held_values {text origin} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^sample (\d+) time (\S+) held (\S+) source (\S+)\s*$} $line -> k t held source]} {
            foreach value [list $t $held $source] {
                if {![string is double -strict $value]} {
                    fail "$origin: not a number in '$line'"
                }
            }
            lappend found [list $k [expr {double($t)}] [expr {double($held)}] [expr {double($source)}]]
        }
    }
    if {[llength $found] != $::samples} {
        fail "$origin: [llength $found] samples, expected $::samples"
    }
    set k 0
    foreach entry $found {
        if {[lindex $entry 0] != [incr k]} {
            fail "$origin: sample [lindex $entry 0] out of order"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Transistors and model
# ----------------------------------------------------------------------------
set deck [write_deck sine_sampling "sine_sampling: front end of the converter" \
    [corner_header 0 1] [bench_body sine_sampling ""]]
set transistors [held_values [run_deck sine_sampling] "transistor run"]

set params [corner_params]
set out [file join $run_dir model_samples.txt]
file delete -force $out
set vvp [compile_model [file join $root model sampling_tb.sv]]
if {[catch {exec vvp -n $vvp +model_params=$params +out=$out >@ stdout 2>@ stderr}]} {
    fail "the model run failed"
}
set model [held_values [read_text $out] "model run"]

# ----------------------------------------------------------------------------
# Tracking error against the slope of the source
# ----------------------------------------------------------------------------
# The error of a tracking RC is -tau times the input's slope, so a fit of
# e = c - tau * slope gives the effective time constant, and what the fit
# leaves is the part that varies with the signal.
proc fit {values} {
    set n 0
    set sum_s 0.0; set sum_e 0.0; set sum_ss 0.0; set sum_se 0.0
    foreach entry $values {
        lassign $entry k t held source
        set slope [expr {$::amp * 2 * $::pi * $::fin * cos(2 * $::pi * $::fin * $t + $::phase)}]
        set error [expr {$held - $source}]
        incr n
        set sum_s  [expr {$sum_s + $slope}]
        set sum_e  [expr {$sum_e + $error}]
        set sum_ss [expr {$sum_ss + $slope * $slope}]
        set sum_se [expr {$sum_se + $slope * $error}]
        lappend pairs [list $slope $error]
    }
    set gain [expr {($n * $sum_se - $sum_s * $sum_e) / ($n * $sum_ss - $sum_s * $sum_s)}]
    set offset [expr {($sum_e - $gain * $sum_s) / $n}]
    set square 0.0
    foreach pair $pairs {
        lassign $pair slope error
        set square [expr {$square + pow($error - $offset - $gain * $slope, 2)}]
    }
    return [list [expr {-$gain}] [expr {sqrt($square / $n)}]]
}

# The first sample is left out of the worst difference, because the two
# runs start their plates from different levels.
puts [format "%-6s %-14s %-12s %-12s %-12s" sample time transistors model difference]
set worst 0.0
foreach a $transistors b $model {
    lassign $a k t held source
    lassign $b - tm heldm sourcem
    set difference [expr {(($held - $source) - ($heldm - $sourcem)) / $lsb}]
    puts [format "%-6d %-14.6e %+12.4f %+12.4f %+12.4f" $k $t \
        [expr {($held - $source) / $lsb}] [expr {($heldm - $sourcem) / $lsb}] $difference]
    if {$k > 1} {
        set worst [expr {max($worst, abs($difference))}]
    }
}

lassign [fit $transistors] tau_transistors rest_transistors
lassign [fit $model] tau_model rest_model
puts "errors above in LSB, held value less the source at each one's own opening instant"
puts "tracking_diff_lsb is the worst difference from sample 2 on"
puts [format "tau_transistors_ns = %.4f" [expr {$tau_transistors * 1e9}]]
puts [format "tau_model_ns = %.4f" [expr {$tau_model * 1e9}]]
puts [format "rest_transistors_lsb = %.4f" [expr {$rest_transistors / $lsb}]]
puts [format "rest_model_lsb = %.4f" [expr {$rest_model / $lsb}]]
puts [format "tracking_diff_lsb = %.4f" $worst]
