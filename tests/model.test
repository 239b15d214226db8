# ---------------------------------------------------------------------------
# model.test -- cases for the event-driven model
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_math_bench {} {
    global root
    set folder [makeDirectory model_math]
    exec iverilog -g2012 -o [file join $folder math.vvp] \
        [file join $root model ditlok_model.sv] [file join $root rtl ditlok_bandcal.sv] \
        [file join $root tests cases model model_math_tb.sv]
    set values [dict create]
    foreach line [split [exec vvp -n [file join $folder math.vvp]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    removeDirectory model_math
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set math [run_math_bench]

# ---- Filter -----------------------------------------------------------------------

test model-1 {tau is R1 C1 C2 / (C1 + C2)} -body {
    near [dict get $math tau] 1.454545e-7 1e-12
} -result 1

test model-2 {a 10 ns pulse of 5 uA adds exactly 50 fC} -body {
    near [dict get $math charge_step] 5e-14 1e-20
} -result 1

test model-3 {VCTRL jumps by about I dt / C2 and C1 barely moves} -body {
    list [near [dict get $math v2_step] 0.8121182 1e-7] [near [dict get $math v1_step] 0.8000382 1e-7]
} -result {1 1}

test model-4 {a long pump current leaves I R1 C1 / (C1 + C2) across R1} -body {
    near [dict get $math difference_settled] 0.1818182 1e-6
} -result 1

test model-5 {with no pump both plates meet at the charge-weighted mean} -body {
    list [near [dict get $math v1_rest] 0.7181818 1e-6] [near [dict get $math v2_rest] 0.7181818 1e-6]
} -result {1 1}

# ---- Oscillator and pump -----------------------------------------------------------

test model-6 {band 8 at 0.8 V gains 80 cycles in 1 us, and 83 at 0.9 V} -body {
    list [near [dict get $math phase_fixed] 80.0 1e-6] [near [dict get $math phase_upper] 83.0 1e-6]
} -result {1 1}

test model-7 {pump currents are signed and interpolated} -body {
    list [near [dict get $math pump_up] 4.5e-6 1e-12] [near [dict get $math pump_down] -5.5e-6 1e-12] \
        [near [dict get $math pump_both] -1.0e-6 1e-12]
} -result {1 1 1}

test model-8 {eight cycles take a little under 100 ns while the pump raises VCTRL} -body {
    set dt [dict get $math eight_cycles]
    list [expr {$dt > 96e-9 && $dt < 100e-9}] [near [dict get $math gain_back] 8.0 1e-6]
} -result {1 1}

test model-9 {no edge within the limit reads as -1} -body {
    dict get $math beyond_limit
} -result -1.000000000e+00

# ---- Parameter file -------------------------------------------------------------

proc run_model_on {text} {
    global root
    set folder [makeDirectory model_params]
    set handle [open [file join $folder model.par] w]
    puts -nonewline $handle $text
    close $handle
    exec iverilog -g2012 -o [file join $folder run.vvp] \
        [file join $root model ditlok_model.sv] [file join $root model ditlok_model_run.sv] \
        [file join $root rtl ditlok_bandcal.sv]
    set status [catch {exec vvp -n [file join $folder run.vvp] \
        +params=[file join $folder model.par] +edges=[file join $folder edges.txt]} output]
    removeDirectory model_params
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

proc good_parameters {} {
    set lines {"r1 43000" "c1 44.8e-12" "c2 3.73e-12" "vcal 0.8" "reset_delay 0.5e-9"
               "release_delay 0.6e-9" "start_delay 8e-9" "start_phase 0" "forced_band -1"
               "pump 0.45 5e-6 5e-6" "pump 1.15 5e-6 5e-6"}
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "band $code 0.65 [expr {(28.0 + 2.9 * $code) * 1e6}]"
        lappend lines "band $code 0.95 [expr {(51.0 + 2.9 * $code) * 1e6}]"
    }
    return [join $lines \n]\n
}

test model-10 {a whole parameter file gives a lock in band 8} -body {
    lassign [run_model_on [good_parameters]] status first
    list $status $first
} -result {0 {search_band = 8}}

test model-11 {a band with one row fails} -body {
    set text [regsub {band 3 0.95 \S+\n} [good_parameters] ""]
    lassign [run_model_on $text] status first
    list $status [string match "*band 3 has fewer than two rows*" $first]
} -result {1 1}

test model-12 {a missing R1 fails} -body {
    set text [regsub {r1 43000\n} [good_parameters] ""]
    lassign [run_model_on $text] status first
    list $status [string match "*R1, C1 or C2 missing*" $first]
} -result {1 1}

test model-13 {an unknown name fails} -body {
    lassign [run_model_on "[good_parameters]r2 1000\n"] status first
    list $status [string match "*unknown parameter r2*" $first]
} -result {1 1}

test model-14 {a band falling with VCTRL fails} -body {
    set text [string map {"band 5 0.95" "band 5 0.55"} [good_parameters]]
    lassign [run_model_on $text] status first
    list $status [string match "*band 5 does not rise*" $first]
} -result {1 1}

cleanupTests
