#!/usr/bin/env tclsh
# ============================================================================
# adc_dc.tcl   eight DC inputs on the transistors and the model
# ============================================================================

set root [pwd]
source [file join $root model spice.tcl]

set run_dir [env_value SIGNOFF_DIR]
set speed   [expr {round([env_value SIGNOFF_SPEED])}]

# ----------------------------------------------------------------------------
# Transistor run of bench/adc_dc.sp
# ----------------------------------------------------------------------------
# The deck is run as it stands, with the corner's header. The logic's
# d_cosim library is reached through a link in the run folder, as signoff's
# own runs do.
set logic_vvp [file join $root build rtl sar_logic_cosim.vvp]
if {![file exists $logic_vvp]} {
    fail "$logic_vvp is missing, run make logic"
}
file delete -force [file join $run_dir cosim_logic]
file link -symbolic [file join $run_dir cosim_logic] $logic_vvp
set logic_text [read_text [file join $root netlist sar_logic_cosim.sp]]
if {[string first {$ROOT/build/rtl/sar_logic_cosim.vvp} $logic_text] < 0} {
    fail "netlist/sar_logic_cosim.sp no longer names the cosim library where expected"
}
write_text [file join $run_dir sar_logic_cosim.sp] \
    [string map [list {$ROOT/build/rtl/sar_logic_cosim.vvp} ./cosim_logic] $logic_text]

set body [bench_body adc_dc {}]
set logic_include ".include $root/netlist/sar_logic_cosim.sp"
if {[string first $logic_include $body] < 0} {
    fail "bench/adc_dc.sp no longer includes the cosim logic where expected"
}
set body [string map [list $logic_include ".include [file join $run_dir sar_logic_cosim.sp]"] $body]
write_deck adc_dc "adc_dc: eight DC inputs on the transistors" \
    ".include [env_value SIGNOFF_HEADER]" $body
file delete -force [file join $run_dir adc_dc.txt]
set log [run_deck adc_dc]
set top_min_v [figure $log top_min_v]

if {[catch {exec python3 [file join $root measure codes.py] [file join $run_dir adc_dc.txt] \
        --conversions 8 --offset 2>@ stderr} report]} {
    fail "codes.py failed on adc_dc.txt"
}
puts $report
puts "top_min_v = $top_min_v"

set transistor_codes {}
set inputs {}
foreach line [split $report "\n"] {
    if {[regexp {^conversion (\d+): input (\S+) V, code (\d+), ideal (\d+)} $line -> index input code ideal]} {
        lappend transistor_codes $code
        lappend inputs $input
    }
}
if {[llength $transistor_codes] != 8} {
    fail "codes.py gave [llength $transistor_codes] conversions, expected 8"
}

# ----------------------------------------------------------------------------
# Model run on the same inputs
# ----------------------------------------------------------------------------
# No mismatch on either side, because a drawn sample of one deck is not the
# same draw in another. The transient of the transistors has no noise, so
# neither has the model. The inputs are the deck's own parameters d1 to d8.
set params [corner_params --nominal --speed $speed]

# The threshold search of those block runs, from both latch states, is the
# comparator_hysteresis bench at this corner and mode, so its figure is
# given here rather than simulated again.
set mode [expr {$speed ? "fast" : "slow"}]
puts "hysteresis_mv = [figure [read_text [file join $run_dir offset_$mode.log]] hysteresis_mv]"

set dc_lines {}
set bench_text [read_text [file join $root bench adc_dc.sp]]
for {set index 1} {$index <= 8} {incr index} {
    if {![regexp -line "^\\.param\\s+d$index\\s*=\\s*(\\S+)\\s*$" $bench_text -> value]} {
        fail "bench/adc_dc.sp has no input d$index"
    }
    lappend dc_lines $value
}
set dc_file [file join $run_dir dc_inputs.txt]
write_text $dc_file "[join $dc_lines \n]\n"

set codes [file join $run_dir model_codes.txt]
file delete -force $codes
set vvp [compile_model [file join $root model model_tb.sv]]
if {[catch {exec vvp -n $vvp +model_params=$params +model_noiseless +speed=$speed +codes=$codes +dc=$dc_file \
        >@ stdout 2>@ stderr}]} {
    fail "the model run failed"
}

set model_codes {}
set model_inputs {}
foreach line [split [read_text $codes] "\n"] {
    if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\d+) (\S+)$} $line -> code sampled]} {
        fail "$codes: not a code and input: $line"
    }
    lappend model_codes $code
    lappend model_inputs $sampled
}
if {[llength $model_codes] != 8} {
    fail "the model gave [llength $model_codes] conversions, expected 8"
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
set worst 0
puts "input V      transistors  model  sampled by the model V"
foreach input $inputs transistor $transistor_codes model $model_codes sampled $model_inputs {
    set difference [expr {abs($model - $transistor)}]
    if {$difference > $worst} {
        set worst $difference
    }
    puts [format "%+.6f  %11d  %5d  %+.6f" $input $transistor $model $sampled]
}
puts "code_diff_lsb = $worst"
