#!/usr/bin/env tclsh
# ============================================================================
# model_sndr.tcl   model SNDR on a near-Nyquist sine at one corner
# ============================================================================

set root [pwd]
source [file join [file dirname [info script]] spice.tcl]

set samples   1024
set cycles    509
set level_dbfs -0.5

set run_dir [env_value SIGNOFF_DIR]
set speed   [expr {round([env_value SIGNOFF_SPEED])}]

# ----------------------------------------------------------------------------
# Parameters of the corner
# ----------------------------------------------------------------------------
set params [corner_params --speed $speed]

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------
# The amplitude is the differential peak against the full scale of +-vref.
set vref [env_value SIGNOFF_VREF]
set amplitude [expr {$vref * pow(10.0, $level_dbfs / 20.0)}]
set codes [file join $run_dir sine_codes.txt]
file delete -force $codes

set vvp [compile_model [file join $root model model_tb.sv]]
if {[catch {exec vvp -n $vvp +model_params=$params +speed=$speed +codes=$codes \
        +sine +samples=$samples +cycles=$cycles +amplitude=$amplitude >@ stdout 2>@ stderr}]} {
    fail "the model run failed"
}

# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
if {[catch {exec python3 [file join $root measure sndr.py] $codes --cycles $cycles 2>@ stderr} report]} {
    fail "sndr.py failed on $codes"
}
if {![regexp -line {^sndr_db = \S+$} $report]} {
    fail "sndr.py printed no sndr_db"
}
puts $report
