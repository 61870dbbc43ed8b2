#!/usr/bin/env tclsh
# ============================================================================
# params.tcl   model parameters of one corner from block runs
# ============================================================================

set root [pwd]
source [file join [file dirname [info script]] spice.tcl]

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
set out_file ""
set mismatch 1
set modes {fast 1 slow 0}
set usage "usage: params.tcl OUTFILE \[--nominal\] \[--speed 0|1\]"
set rest $argv
while {[llength $rest] > 0} {
    set rest [lassign $rest argument]
    switch -- $argument {
        --nominal { set mismatch 0 }
        --speed {
            set rest [lassign $rest speed]
            switch -- $speed {
                1       { set modes {fast 1} }
                0       { set modes {slow 0} }
                default { fail "--speed takes 0 or 1, got '$speed'" }
            }
        }
        default {
            if {$out_file ne "" || [string match -* $argument]} {
                fail $usage
            }
            set out_file $argument
        }
    }
}
if {$out_file eq ""} {
    fail $usage
}

set run_dir [env_value SIGNOFF_DIR]
set corner  [env_value SIGNOFF_CORNER]
set vref    [env_value SIGNOFF_VREF]

# a bare file name goes in the run folder
if {[file dirname $out_file] eq "."} {
    set out_file [file join $run_dir $out_file]
}

# One fixed draw for every block: the sample's own seed if signoff gives
# one, else seed 1. The delay runs without mismatch (see below).
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
set header [corner_header $mismatch $seed]
set nominal_header [corner_header 0 $seed]
set draw [expr {$mismatch ? "mismatch seed $seed" : "no mismatch"}]
puts "corner $corner, $draw"

set values {}
proc keep {name value unit} {
    lappend ::values [list $name $value $unit]
}

# ----------------------------------------------------------------------------
# Comparator: threshold from both latch states, noise and delay per mode
# ----------------------------------------------------------------------------
# With --speed only that mode's benches run, and the model stops if it is
# asked to convert in the other.
foreach {mode speed} $modes {
    write_deck offset_$mode "model_params: comparator threshold, $mode mode" \
        $header [bench_body comparator_hysteresis $speed]
    set log [run_deck offset_$mode]
    keep cmp_threshold_held0_$mode [expr {1e-3 * [figure $log offset_held0_mv]}] V
    keep cmp_threshold_held1_$mode [expr {1e-3 * [figure $log offset_held1_mv]}] V

    write_deck noise_$mode "model_params: comparator noise, $mode mode" \
        $header [bench_body comparator_noise $speed]
    set log [run_deck noise_$mode]
    keep cmp_noise_$mode [expr {1e-3 * [figure $log noise_mv]}] V

    # The delay is taken at 1 mV without mismatch, because a drawn offset
    # above 1 mV would turn the bench's decisions.
    write_deck delay_$mode "model_params: comparator delay, $mode mode" \
        $nominal_header [bench_body comparator_delay $speed]
    set log [run_deck delay_$mode]
    keep cmp_delay_$mode [expr {1e-9 * [figure $log delay_ns]}] s
}

# ----------------------------------------------------------------------------
# Sampler: gate resistance at eleven levels
# ----------------------------------------------------------------------------
write_deck ron "model_params: sampler gate resistance" \
    $header ".param speed = 1\n[bench_body sampler_ron {}]"
set log [run_deck ron]
for {set level 0} {$level <= 10} {incr level} {
    set name [format "r_gate_%dv%d" [expr {$level / 10}] [expr {$level % 10}]]
    keep $name [figure $log ${name}_ohm] ohm
}

# ----------------------------------------------------------------------------
# DAC arrays: bit capacitances, attenuation and top-plate load
# ----------------------------------------------------------------------------
# Both arrays carry their comparator (in reset) and top switch (open), as in
# the converter. Each top plate is held by its own source while the bits
# step from 0 to vref one at a time, so the charge each source gives is
# that bit's capacitance. A last step of the top plates gives the whole
# capacitance of each plate, and the current of the array's own vss pin
# gives the attenuation capacitor with the array's top wiring. The rest is
# the load of the comparator and the switch.
set step_ns 4.0
set first_ns 2.0
set top_ns [expr {$first_ns + 11 * $step_ns}]
set stop_ns [expr {$top_ns + $step_ns}]
set top_step 0.1

set body ".param speed = 1\n.param top_step = $top_step\n\n"
append body "VDD   vdd  0 {vdd}\n"
append body "VCM   vcm  0 {vcm}\n"
append body "VSMP  smp_top 0 0\n"
append body "VCLK  clk  0 0\n"
append body "VSPD  speed 0 {speed*vdd}\n"
append body "VTOPP top_p 0 pwl(0 {vcm} ${top_ns}n {vcm} [expr {$top_ns + 0.2}]n {vcm+top_step})\n"
append body "VTOPN top_n 0 pwl(0 {vcm} ${top_ns}n {vcm} [expr {$top_ns + 0.2}]n {vcm+top_step})\n"
append body "VATTP att_p 0 0\n"
append body "VATTN att_n 0 0\n"
set plates_p {}
set plates_n {}
for {set bit 10} {$bit >= 0} {incr bit -1} {
    set at [expr {$first_ns + (10 - $bit) * $step_ns}]
    foreach side {p n} {
        append body "VB[string toupper $side]$bit b$side$bit 0 pwl(0 0 ${at}n 0 [expr {$at + 0.2}]n {vref})\n"
    }
    lappend plates_p bp$bit
    lappend plates_n bn$bit
}
append body "XDACP top_p $plates_p att_p cdac\n"
append body "XDACN top_n $plates_n att_n cdac\n"
append body "XTOP  top_p top_n vcm smp_top 0 top_switch\n"
append body "XCMP  clk top_n top_p speed outp outn vdd 0 comparator\n"
append body "XDL   outn outp cmp cmp_b vdd 0 decision_latch\n"
append body ".save i(VTOPP) i(VTOPN) i(VATTP) i(VATTN)\n"
append body ".tran 5p ${stop_ns}n\n\n"
append body ".control\nrun\n"
for {set bit 10} {$bit >= 0} {incr bit -1} {
    set from [expr {$first_ns + (10 - $bit) * $step_ns - 1.0}]
    set to [expr {$from + $step_ns}]
    foreach side {p n} {
        set source [expr {$side eq "p" ? "VTOPP" : "VTOPN"}]
        append body "meas tran q_${side}_b$bit integ i($source) from=${from}n to=${to}n\n"
        append body "let c_${side}_b$bit = abs(q_${side}_b$bit)/$vref\n"
        append body "echo \"c_${side}_b$bit = \$&c_${side}_b$bit\"\n"
    }
}
set from [expr {$top_ns - 1.0}]
foreach side {p n} {
    set source [expr {$side eq "p" ? "VTOPP" : "VTOPN"}]
    set pin [expr {$side eq "p" ? "VATTP" : "VATTN"}]
    append body "meas tran q_${side}_top integ i($source) from=${from}n to=${stop_ns}n\n"
    append body "meas tran q_${side}_att integ i($pin) from=${from}n to=${stop_ns}n\n"
    append body "let c_${side}_top = abs(q_${side}_top)/$top_step\n"
    append body "let c_${side}_att = abs(q_${side}_att)/$top_step\n"
    append body "echo \"c_${side}_top = \$&c_${side}_top\"\n"
    append body "echo \"c_${side}_att = \$&c_${side}_att\"\n"
}
append body "quit\n.endc\n.end\n"

write_deck cdac "model_params: capacitances of both DAC arrays" $header $body
set log [run_deck cdac]
foreach side {p n} {
    set array 0.0
    for {set bit 0} {$bit <= 10} {incr bit} {
        set c [figure $log c_${side}_b$bit]
        set array [expr {$array + $c}]
        keep c_${side}_b$bit $c F
    }
    set total [figure $log c_${side}_top]
    set attenuation [figure $log c_${side}_att]
    set load [expr {$total - $array - $attenuation}]
    if {$attenuation <= 0 || $load < 0} {
        fail "array $side: attenuation [format %.4g $attenuation] F and load [format %.4g $load] F do not add up"
    }
    keep c_att_$side $attenuation F
    keep c_par_$side $load F
    puts [format "array %s: %.4g F, alpha %.4f" $side $array [expr {$array / $total}]]
}

# ----------------------------------------------------------------------------
# Top switches: leakage of the open switch against the plate's level
# ----------------------------------------------------------------------------
# A full-scale trial takes one top plate close to vss, where the open switch
# conducts from vcm onto the floating plate. The current into each plate is
# taken at 25 mV steps from 0 V to 0.6 V.
set body ".param speed = 1\n"
append body "VCM   vcm 0 {vcm}\n"
append body "VSMP  smp_top 0 0\n"
append body "VTOP  plate 0 0\n"
append body "VSP   plate top_p 0\n"
append body "VSN   plate top_n 0\n"
append body "XTOP  top_p top_n vcm smp_top 0 top_switch\n"
append body ".control\n"
append body "dc VTOP 0 0.6 0.025\n"
append body "let into_p = -i(VSP)\n"
append body "let into_n = -i(VSN)\n"
append body "let points = length(into_p)\n"
append body "echo \"leak_points = \$&points\"\n"
for {set level 0} {$level <= 24} {incr level} {
    set name [format "%03dmv" [expr {25 * $level}]]
    append body "let leak = into_p\[$level\]\n"
    append body "echo \"i_leak_p_$name = \$&leak\"\n"
    append body "let leak = into_n\[$level\]\n"
    append body "echo \"i_leak_n_$name = \$&leak\"\n"
}
append body "quit\n.endc\n.end\n"

write_deck leak "model_params: leakage of the open top switches" $header $body
set log [run_deck leak]
if {[figure $log leak_points] != 25} {
    fail "the leakage sweep gave [figure $log leak_points] points, expected 25"
}
foreach side {p n} {
    for {set level 0} {$level <= 24} {incr level} {
        set name [format "i_leak_%s_%03dmv" $side [expr {25 * $level}]]
        keep $name [figure $log $name] A
    }
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
set text "# model parameters, corner $corner, $draw, comparator in [join [dict keys $modes] { and }] mode\n"
foreach entry $values {
    lassign $entry name value unit
    append text [format "%-26s %.8e  # %s\n" $name $value $unit]
}
write_text $out_file $text
puts "wrote $out_file"
