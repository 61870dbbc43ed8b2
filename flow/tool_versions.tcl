#!/usr/bin/env tclsh
# ============================================================================
# tool_versions.tcl   versions of the tools that the build reads
# ============================================================================
# Stops at the first tool that is missing or older than needed. Icarus 12
# refuses a construct of the model, so the version matters as much as the
# tool.

set problems {}

proc complain {message} {
    lappend ::problems $message
}

# The first version number that the command prints, or "" when the command
# is missing or prints none
proc version_of {pattern args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        return ""
    }
    catch {exec {*}$args < /dev/null 2>@1} text
    if {[regexp -- $pattern $text -> version]} {
        return $version
    }
    return "?"
}

proc need {tool needed pattern args} {
    set found [version_of $pattern {*}$args]
    if {$found eq ""} {
        complain "$tool: not found on PATH, version $needed or newer is needed"
    } elseif {$found eq "?" || [package vcompare $found $needed] < 0} {
        complain "$tool: found version $found at [auto_execok [lindex $args 0]], version $needed or newer is needed"
    }
}

# ----------------------------------------------------------------------------
# Simulators
# ----------------------------------------------------------------------------
need "Icarus Verilog (iverilog)" 13 {version (\d+(?:\.\d+)*)} iverilog -V
need "Icarus Verilog (vvp)"      13 {version (\d+(?:\.\d+)*)} vvp -V
need ngspice                     45 {ngspice-(\d+)} ngspice -v

# d_cosim loads the Icarus shim from ngspice's code-model folder.
set shim ""
if {[set ngspice [auto_execok ngspice]] ne ""} {
    set shim [file join [file dirname [file dirname [lindex $ngspice 0]]] lib ngspice ivlng.so]
}
if {$shim eq "" || ![file isfile $shim]} {
    complain "ngspice's Icarus shim ivlng.so: not found beside ngspice (looked for $shim)"
}

# ----------------------------------------------------------------------------
# Synthesis, layout and flow
# ----------------------------------------------------------------------------
need Yosys   0.69 {Yosys (\d+\.\d+)} yosys -V
if {[auto_execok yosys] ne "" && [catch {exec yosys -q -p "help read_slang" < /dev/null 2>@1}]} {
    complain "Yosys: the read_slang command is not built in"
}
need Magic   8.3  {^(\d+\.\d+)} magic --version
need Netgen  1.5  {Netgen (\d+\.\d+)} netgen -batch quit
need KLayout 0.30 {KLayout (\d+\.\d+)} klayout -v
need OpenROAD 26 {^(\d+)Q\d} openroad -version
if {[package vcompare [info tclversion] 8.6] < 0} {
    complain "tclsh: found version [info patchlevel], version 8.6 or newer is needed"
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "tool_versions: $problem"
    }
    exit 1
}
puts "tool_versions: every tool is present at the version needed"
