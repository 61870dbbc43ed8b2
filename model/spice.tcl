# ============================================================================
# spice.tcl   block decks and ngspice runs for the model scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Errors and environment
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this from a command bench of signoff"
    }
    return $::env($name)
}

proc read_text {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    if {[catch {open $path w} handle]} {
        fail "cannot write $path"
    }
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------
# The header's own speed line is dropped, since every deck sets its mode.
# With mismatch, each library section of the kit is swapped for its
# _mismatch twin and the seed is fixed, as a sampled bench does.
proc corner_header {mismatch seed} {
    set lines {}
    foreach line [split [read_text [env_value SIGNOFF_HEADER]] "\n"] {
        if {[regexp {^\s*\.param\s+speed\s*=} $line]} {
            continue
        }
        if {$mismatch} {
            if {[regexp {^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line -> head kind section]} {
                if {![string match *_mismatch $section]} {
                    set line "$head${section}_mismatch"
                }
            }
            if {[regexp {^\.option\s} $line]} {
                if {![regsub {seed=\d+} $line "seed=$seed" line]} {
                    set line "$line seed=$seed"
                }
            }
        }
        lappend lines $line
    }
    set text [join $lines "\n"]
    if {$mismatch && [regexp -all {_mismatch} $text] < 5} {
        fail "the corner header does not name the five kit libraries that carry mismatch"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A project bench is taken without its title line, with its mode set and
# $ROOT written out. The speed line must be found exactly once.
proc bench_body {bench speed} {
    set text [read_text [file join $::root bench $bench.sp]]
    set text [string range $text [expr {[string first "\n" $text] + 1}] end]
    if {$speed ne ""} {
        set count [regsub -all -line {^\.param\s+speed\s*=.*$} $text ".param speed = $speed" text]
        if {$count != 1} {
            fail "bench/$bench.sp: expected one .param speed line, found $count"
        }
    }
    return [string map [list {$ROOT} $::root] $text]
}

proc write_deck {name title header body} {
    set deck [file join $::run_dir $name.sp]
    set text "$title\n* written by [file tail $::argv0] for corner $::env(SIGNOFF_CORNER)\n"
    append text "$header\n"
    append text ".include [env_value SIGNOFF_NETLIST]\n"
    append text "$body\n"
    write_text $deck $text
    return $deck
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# ngspice reads signoff's start-up file (one thread, the kit's models)
# through SPICE_USERINIT_DIR, which the command inherits.
proc run_deck {name} {
    set deck [file join $::run_dir $name.sp]
    set log  [file join $::run_dir $name.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $::run_dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [read_text $log]
    if {$failed} {
        fail "ngspice failed on $name.sp after $seconds s, see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error\M} $line]} {
            fail "$name.sp: $line"
        }
    }
    puts [format "ran %-24s %7.1f s" $name $seconds]
    return $text
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The corner's parameter file, written by the block runs into the run folder.
# The options go to params.tcl as given (--nominal, --speed 0|1).
proc corner_params {args} {
    set params [file join $::run_dir model.params]
    if {[catch {exec tclsh [file join $::root model params.tcl] $params {*}$args >@ stdout 2>@ stderr}]} {
        fail "the block runs for the model parameters failed"
    }
    return $params
}

# A testbench compiled with the model and the logic inside it
proc compile_model {testbench} {
    set vvp [file join $::run_dir [file rootname [file tail $testbench]].vvp]
    if {[catch {exec iverilog -g2012 -o $vvp $testbench \
            [file join $::root model sar_adc_model.sv] \
            [file join $::root rtl sar_logic.sv] >@ stdout 2>@ stderr}]} {
        fail "[file tail $testbench] did not compile with the model"
    }
    return $vvp
}

# One printed figure, exactly once, as a finite number.
proc figure {log name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $found] != 2} {
        fail "figure $name printed [expr {[llength $found] / 2}] times, expected once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        fail "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}
