# ---------------------------------------------------------------------------
# meas.test -- cases for the bench measurements
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]
namespace import ::ditlok::meas::*

set cases [file join $root tests cases]

# ---- Synthetic records --------------------------------------------------------

# Reference edges every 125 ns from 10 ns; divider edges from the release on,
# each offset from its reference edge by the value that offset_of gives.
proc synthetic_edges {enable release stop offset_of} {
    set edges [dict create enable [list $enable] stop [list $stop] release [list $release]]
    for {set t 10e-9} {$t < $stop} {set t [expr {$t + 125e-9}]} {
        dict lappend edges ref $t
        if {$t > $release + 100e-9} {
            set div [expr {$t + [{*}$offset_of $t]}]
            if {$div <= $stop} {dict lappend edges div $div}
        }
    }
    return $edges
}

# Phase error that decays from 20 ns and stays above 1 ns until 9.0 us.
proc decaying {t} {
    if {$t < 9.0e-6} {return [expr {2e-9 + 18e-9 * (9.0e-6 - $t) / 6.0e-6}]}
    return 0.3e-9
}

proc lagging {t} {
    return [expr {-[decaying $t]}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Offset records as the deck writes them, at the last count judged reference
# edges (at least half of the 125 ns period before the stop), moved earlier
# by shift edges.
proc add_offsets {edges offset_of {count 16} {shift 0}} {
    set stop [lindex [dict get $edges stop] 0]
    set enable [lindex [dict get $edges enable] 0]
    set judged {}
    foreach t [dict get $edges ref] {
        if {$t >= $enable && $t <= $stop - 62.5e-9} {lappend judged $t}
    }
    set last [expr {[llength $judged] - 1 - $shift}]
    foreach t [lrange $judged [expr {$last - $count + 1}] $last] {
        dict lappend edges window_ref $t
        dict lappend edges offset [{*}$offset_of $t]
    }
    return $edges
}

proc add_clocks {edges from frequency} {
    set stop [lindex [dict get $edges stop] 0]
    for {set t $from} {$t < $stop} {set t [expr {$t + 1.0 / $frequency}]} {
        dict lappend edges clk $t
    }
    return $edges
}

proc edge_text {edges} {
    set text ""
    dict for {kind times} $edges {
        foreach t $times {append text "$kind = $t\n"}
    }
    return $text
}

proc figures_of {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

# ---- Lock time -----------------------------------------------------------------

test lock-1 {lock time is the last unlocked reference edge after enable} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 decaying]
    format %.3f [expr {[lock_time $edges] * 1e6}]
} -result 8.655

test lock-2 {a lagging divider gives the same lock time as a leading one} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 lagging]
    format %.3f [expr {[lock_time $edges] * 1e6}]
} -result 8.655

test lock-3 {calibration, with no divider edges, counts as unlocked} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.2e-9}}}]
    expr {[lock_time $edges] * 1e6 > 2.7}
} -result 1

test lock-4 {a reference edge less than half a period before the stop is not judged} -body {
    # The last reference edge lies 20 ns before the stop and its divider edge
    # would come after it, so the record holds none for it. Judged, it would
    # be unlocked at 15.905 us.
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.2e-6 {apply {t {return 0.5e-9}}}]
    dict set edges stop [list [expr {[lindex [dict get $edges ref] end] + 20e-9}]]
    dict set edges div [lrange [dict get $edges div] 0 end-1]
    format %.3f [expr {[lock_time $edges] * 1e6}]
} -result 2.780

test lock-5 {an edge only just out of tolerance is unlocked} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {
        if {abs($t - 12.01e-6) < 1e-9} {return 1.05e-9}
        return 0.2e-9
    }}}]
    format %.3f [expr {[lock_time $edges] * 1e6}]
} -result 11.780

test lock-6 {no reference edge after enable fails} -body {
    lock_time [dict create enable 5e-6 stop 5.01e-6 ref {1e-6 2e-6 3e-6 4e-6}]
} -returnCodes error -match glob -result {*no reference edge*}

test lock-7 {a record without an enable time fails} -body {
    lock_time [dict create stop 5e-6 ref {1e-6 2e-6 3e-6 4e-6}]
} -returnCodes error -match glob -result {*no 'enable' record*}

# ---- Offset, frequency, first pulse ----------------------------------------------

proc alternating {t} {
    if {round(($t - 10e-9) / 125e-9) % 2} {return -0.3e-9}
    return 0.1e-9
}

test offset-1 {static offset is the mean absolute offset over the last 16 cycles} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    format %.3f [expr {[static_offset [add_offsets $edges alternating]] * 1e9}]
} -result 0.200

test offset-2 {15 offset records fail} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    static_offset [add_offsets $edges alternating 15]
} -returnCodes error -match glob -result {*15 offsets at 15 reference edges, not 16*}

test offset-3 {17 offset records fail} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    static_offset [add_offsets $edges alternating 17]
} -returnCodes error -match glob -result {*17 offsets at 17 reference edges, not 16*}

test offset-4 {offsets taken one period early fail} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    static_offset [add_offsets $edges alternating 16 1]
} -returnCodes error -match glob -result {*not taken at the last 16 judged*}

test offset-5 {an offset of more than half a period fails} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    static_offset [add_offsets $edges {apply {t {return 70e-9}}}]
} -returnCodes error -match glob -result {*more than half a period*}

test frequency-1 {mean frequency from clock edges of the last window} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    for {set t 14.0e-6} {$t < 16.23e-6} {set t [expr {$t + 1.0 / 64.032e6}]} {
        dict lappend edges clk $t
    }
    format %.3f [expr {[mean_frequency $edges] / 1e6}]
} -result 64.032

test frequency-2 {too few clock edges fails} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    dict set edges clk {16.0e-6 16.1e-6}
    mean_frequency $edges
} -returnCodes error -match glob -result {*only 2 clock edges*}

test frequency-3 {the frequency window is the last 16 reference periods} -body {
    # 16 periods: 64.926 MHz. 15 periods give 64.000, 17 give 64.948, and
    # 16 periods starting one period early give 65.008.
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    set start 14.23e-6
    for {set k 0} {$k < 8} {incr k} {
        dict lappend edges clk [expr {$start - 120e-9 + 15e-9 * $k}]
    }
    for {set i 0} {$i < 10} {incr i} {
        dict lappend edges clk [expr {$start + 2.5e-9 + 12.5e-9 * $i}]
    }
    for {set j 0} {$j < 120} {incr j} {
        dict lappend edges clk [expr {$start + 130e-9 + 15.625e-9 * $j}]
    }
    format %.3f [expr {[mean_frequency $edges] / 1e6}]
} -result 64.926

test pulse-1 {the UP pulse is taken when it rises first} -body {
    set edges [dict create release 3.0e-6 up_rise 3.1e-6 up_width 12e-9 \
                   dn_rise 3.105e-6 dn_width 0.5e-9]
    format %.1f [expr {[first_pulse $edges] * 1e9}]
} -result 12.0

test pulse-2 {the DN pulse is taken when it rises first} -body {
    set edges [dict create release 3.0e-6 dn_rise 3.1e-6 dn_width 12e-9 \
                   up_rise 3.105e-6 up_width 0.5e-9]
    format %.1f [expr {[first_pulse $edges] * 1e9}]
} -result 12.0

test pulse-3 {a pulse without its width fails} -body {
    first_pulse [dict create release 3.0e-6 up_rise 3.1e-6]
} -returnCodes error -match glob -result {*0 width records, not one*}

test pulse-4 {no pulse after release fails} -body {
    first_pulse [dict create release 3.0e-6]
} -returnCodes error -match glob -result {*no UP or DN pulse*}

test pulse-5 {a width that is not positive fails} -body {
    first_pulse [dict create release 3.0e-6 up_rise 3.1e-6 up_width -2e-9]
} -returnCodes error -match glob -result {*has width -2e-9*}

# ---- Reference gap ------------------------------------------------------------------

# Lock as in synthetic_edges, then no reference edge from 8.23 us for gap
# seconds. Divider edges follow every nominal reference edge, gap or not; with
# dropped set, the first divider edge after 9 us is lost.
proc gap_edges {gap offset_of {dropped 0}} {
    set gap_end [expr {8.23e-6 + $gap}]
    set stop [expr {$gap_end + 16e-6}]
    set edges [dict create enable_first 0.23e-6 release 3.0e-6 gap_start 8.23e-6 \
                   enable $gap_end stop $stop]
    for {set k 0} {10e-9 + 125e-9 * $k < $stop} {incr k} {
        set t [expr {10e-9 + 125e-9 * $k}]
        if {$t < 8.23e-6 || $t > $gap_end} {dict lappend edges ref $t}
        if {$t > 3.1e-6} {
            set div [expr {$t + [{*}$offset_of $t]}]
            if {$div > $stop} continue
            if {$dropped && $t > 9e-6} {
                set dropped 0
                continue
            }
            dict lappend edges div $div
        }
    }
    return $edges
}

# 40 ns behind at the first edge after a 2 us gap, falling to 0.3 ns at
# 12.01 us, where 11.885 us is the last edge above 1 ns.
proc recovering {t} {
    if {$t < 8.23e-6} {return 0.3e-9}
    if {$t < 10.25e-6} {return 5e-9}
    if {$t < 12.01e-6} {return [expr {0.3e-9 + 39.7e-9 * (12.01e-6 - $t) / 1.75e-6}]}
    return 0.3e-9
}

# Offsets at the first edges after a 2 us gap, in cycles from 10.26 us.
proc ringing {first second third} {
    return [list apply {{first second third t} {
        if {$t < 8.23e-6} {return 0.3e-9}
        set n [expr {round(($t - 10.26e-6) / 125e-9)}]
        switch -- $n {
            0 {return $first}
            1 {return $second}
            2 {return $third}
        }
        return 0.3e-9
    }} $first $second $third]
}

test gap-1 {phase after the gap and the time to lock again} -body {
    set edges [gap_edges 2e-6 recovering]
    set walk [phase_walk $edges]
    list [format %.3f [expr {[lindex $walk 0] * 1e9}]] \
         [format %.3f [expr {[largest_magnitude $walk] * 1e9}]] \
         [format %.4f [expr {[lock_time $edges] * 1e6}]]
} -result {40.000 40.000 1.6550}

test gap-2 {the worst phase keeps its sign, negative later} -body {
    set walk [phase_walk [gap_edges 2e-6 [ringing 20e-9 -10e-9 -35e-9]]]
    format %.3f [expr {[largest_magnitude $walk] * 1e9}]
} -result -35.000

test gap-3 {the worst phase keeps its sign, positive later} -body {
    set walk [phase_walk [gap_edges 2e-6 [ringing -20e-9 35e-9 10e-9]]]
    format %.3f [expr {[largest_magnitude $walk] * 1e9}]
} -result 35.000

test gap-4 {a divider cycle lost in the gap shows as a whole period} -body {
    # The first edge after the gap meets the divider edge of the next one,
    # 125 ns plus its 37.164 ns.
    set walk [phase_walk [gap_edges 2e-6 recovering 1]]
    list [format %.3f [expr {[lindex $walk 0] * 1e9}]] \
         [expr {round([lindex $walk end] / 125e-9)}]
} -result {162.164 1}

test gap-7 {the divider is counted edge by edge while it runs slow} -body {
    # Nearest edges alone would read the second and third as 50 ns.
    set walk [phase_walk [gap_edges 2e-6 {apply {t {
        if {$t < 8.23e-6} {return 0.3e-9}
        set n [expr {round(($t - 10.26e-6) / 125e-9)}]
        return [expr {min(50e-9 + 70e-9 * max($n, 0), 190e-9)}]
    }}}]]
    set first {}
    foreach value [lrange $walk 0 3] {lappend first [format %.3f [expr {$value * 1e9}]]}
    set first
} -result {50.000 120.000 190.000 190.000}

test gap-5 {a loop unlocked before the gap fails} -body {
    phase_walk [gap_edges 2e-6 {apply {t {return 3e-9}}}]
} -returnCodes error -match glob -result {*not locked at the last reference edge before the gap*}

test gap-6 {largest magnitude in both orders} -body {
    list [largest_magnitude {3 -5}] [largest_magnitude {-5 3}] \
         [largest_magnitude {-3 5}] [largest_magnitude {5 -3}]
} -result {-5 -5 5 5}

# ---- Control voltage ---------------------------------------------------------------

test ripple-1 {ripple of a 4 mV-amplitude sine is 8 mV peak to peak} -body {
    set samples {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend samples [list $t [expr {0.9 + 4e-3 * sin(2 * 3.141592653589793 * 8e6 * $t)}]]
    }
    list [format %.2f [expr {[ripple $samples] * 1e3}]] [format %.4f [mean_level $samples]]
} -result {8.00 0.9000}

test ripple-2 {mean level weights uneven steps by time} -body {
    mean_level {{0 1.0} {1e-9 1.0} {1.1e-9 0.0} {4e-9 0.0}}
} -match glob -result {0.26*}

test ripple-3 {samples out of time order fail} -body {
    ripple {{0 1.0} {2e-9 1.0} {1e-9 0.0}}
} -returnCodes error -match glob -result {*out of time order*}

# Samples every 1 ns over the last 20 periods of a record that stops at
# 16.23 us. The level is 0.80 V, except 0.90 V in the 17th period before the
# stop, 0.84 V in the 16th and 0.78 V in the last.
proc window_levels {} {
    set samples {}
    for {set i -500} {$i <= 2000} {incr i} {
        set level 0.80
        if {$i >= -100 && $i <= -25}  {set level 0.90}
        if {$i >= 25 && $i <= 100}    {set level 0.84}
        if {$i >= 1900 && $i <= 1975} {set level 0.78}
        lappend samples [list [expr {14.23e-6 + $i * 1e-9}] $level]
    }
    return $samples
}

test ripple-4 {ripple is taken over the last 16 reference periods} -body {
    # 15 periods give 20 mV, 17 give 120 mV and a window one period early
    # gives 100 mV.
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    format %.1f [expr {[ripple [window_samples $edges [window_levels]]] * 1e3}]
} -result 60.0

test ripple-5 {mean level is taken over the last 16 reference periods} -body {
    # 76 ns at +40 mV and 76 ns at -20 mV in 2000 ns
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    format %.5f [mean_level [window_samples $edges [window_levels]]]
} -result 0.80076

test ripple-6 {samples that start inside the window fail} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    window_samples $edges [lrange [window_levels] 600 end]
} -returnCodes error -match glob -result {*do not cover the last window*}

test ripple-7 {samples that end before the stop fail} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    window_samples $edges [lrange [window_levels] 0 end-1]
} -returnCodes error -match glob -result {*do not cover the last window*}

# ---- Pump mismatch ---------------------------------------------------------------

proc pump_rows {first last} {
    set rows {}
    for {set i 0} {$i <= 70} {incr i} {
        set v [expr {0.45 + 0.01 * $i}]
        set down 5e-6
        set up [expr {$i == 0 ? $first : ($i == 70 ? $last : 5.05e-6)}]
        lappend rows [list $v $up $v $down]
    }
    lappend rows [list 1.30 9e-6 1.30 5e-6]
    return $rows
}

test mismatch-1 {worst mismatch at the low end of the sweep} -body {
    format %.2f [mismatch [pump_rows 5.2e-6 5.1e-6]]
} -result 3.92

test mismatch-2 {worst mismatch at the high end of the sweep} -body {
    format %.2f [mismatch [pump_rows 5.1e-6 5.2e-6]]
} -result 3.92

test mismatch-3 {a pump current of the wrong sign fails} -body {
    mismatch [pump_rows -5.0e-6 5.1e-6]
} -returnCodes error -match glob -result {*not positive*}

test mismatch-4 {a row with too few columns fails} -body {
    read_table [file join $cases cp_short_row.dat] 4
} -returnCodes error -match glob -result {*fewer than 4 columns*}

test mismatch-5 {a sweep that misses the output range fails} -body {
    mismatch {{0.1 5e-6 0.1 5e-6} {0.2 5e-6 0.2 5e-6}}
} -returnCodes error -match glob -result {*only 0 sweep points*}

# ---- Ring loads -------------------------------------------------------------------

set ring_lines {
    {* extracted}
    {X1 N2 N1 a VSS sky130_fd_pr__nfet_01v8 w=1 l=1}
    {C1 N1 N2 2f}
    {C2 N1 VSS 1.5e-15}
    {c3 n2 0 0.0005p $ **FLOATING}
    {C4 N3 VSS 4.0f}
    {C5 VDD VSS 9f}
}

test ringloads-1 {loads sum every capacitor on a node, in fF} -body {
    dict map {node value} [node_loads $ring_lines {N1 N2 N3}] {format %.2f $value}
} -result {N1 3.50 N2 2.50 N3 4.00}

test ringloads-2 {picofarads count a thousand times femtofarads} -body {
    format %.1f [dict get [node_loads {{C1 N1 VSS 0.002p} {C2 N2 VSS 1f}} {N1 N2}] N1]
} -result 2.0

test ringloads-3 {spread over the mean, largest first} -body {
    format %.2f [load_spread {N1 12.0 N2 11.0 N3 10.0}]
} -result 18.18

test ringloads-4 {spread over the mean, smallest first} -body {
    format %.2f [load_spread {N1 10.0 N2 11.0 N3 12.0}]
} -result 18.18

test ringloads-5 {a node with no capacitor fails} -body {
    node_loads $ring_lines {N1 N2 N3 N4}
} -returnCodes error -match glob -result {*node N4 has no capacitor*}

test ringloads-6 {a garbled value fails} -body {
    node_loads {{C1 N1 VSS 2xf}} {N1}
} -returnCodes error -match glob -result {*'2x' is not a number*}

test ringloads-7 {a capacitor line with a missing field fails} -body {
    node_loads {{C1 N1 2f}} {N1}
} -returnCodes error -match glob -result {*not 'Cname a b value'*}

test ringloads-8 {a negative capacitance fails} -body {
    node_loads {{C1 N1 VSS -2f}} {N1}
} -returnCodes error -match glob -result {*negative capacitance*}

proc run_ring_loads {text} {
    set path [makeFile $text ring.spice]
    set code [catch {exec tclsh [file join $::root meas ring_loads.tcl] $path 2>@1} output]
    removeFile ring.spice
    return [list $code $output]
}

test ringloads-9 {the script prints each node and passes an even ring} -body {
    run_ring_loads "C1 N1 0 8f\nC2 N2 0 8.1f\nC3 N3 0 8f\nC4 N4 0 7.9f\nC5 N5 0 8f\n"
} -result {0 {ring_n1_fF = 8.00
ring_n2_fF = 8.10
ring_n3_fF = 8.00
ring_n4_fF = 7.90
ring_n5_fF = 8.00
ring_mean_fF = 8.00
ring_spread_pct = 2.5}}

test ringloads-10 {the script fails a spread over 5%} -body {
    lassign [run_ring_loads "C1 N1 0 8f\nC2 N2 0 8f\nC3 N3 0 8f\nC4 N4 0 8f\nC5 N5 0 8.5f\n"] code output
    list $code [string match "*spread 6.2% exceeds 5.0%*" $output]
} -result {1 1}

test ringloads-11 {the script fails an empty netlist} -body {
    lassign [run_ring_loads ""] code output
    list $code [string match "*is empty*" $output]
} -result {1 1}

# ---- Bands ------------------------------------------------------------------------

# A whole sweep: 64 MHz at code 8 and 0.8 V, 4 MHz a code and 70 MHz/V,
# except the narrow code, which has 20 MHz/V.
proc sweep_lines {{narrow -1} {levels {0.45 0.55 0.65 0.75 0.80 0.85 0.95 1.05 1.15}}} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set gain [expr {$code == $narrow ? 20e6 : 70e6}]
        foreach v $levels {
            lappend lines "band $code $v [expr {32e6 + 4e6 * $code + $gain * ($v - 0.8)}]"
        }
    }
    return $lines
}

proc without {lines pattern} {
    set kept {}
    foreach line $lines {
        if {![string match $pattern $line]} {lappend kept $line}
    }
    return $kept
}

test bands-1 {least overlap over the locked window, narrow band low} -body {
    format %.2f [overlap_counts [band_table [sweep_lines 3]] 0.65 0.95]
} -result 4.75

test bands-2 {least overlap over the locked window, narrow band high} -body {
    format %.2f [overlap_counts [band_table [sweep_lines 12]] 0.65 0.95]
} -result 4.75

test bands-2b {overlap over a window between levels is interpolated} -body {
    format %.2f [overlap_counts [band_table [sweep_lines]] 0.70 0.90]
} -result 5.00

test bands-3 {band frequency at a level and between two} -body {
    set table [band_table [sweep_lines]]
    list [band_at $table 8 0.8] [format %.1f [band_at $table 8 0.70]] \
        [format %.1f [band_at [band_table {{band 0 0.6 1e7} {band 0 0.8 3e7}}] 0 0.65]]
} -result {64000000.0 57000000.0 15000000.0}

test bands-4 {a missing band fails} -body {
    overlap_counts [band_table [read_lines [file join $cases bands_missing_code.log]]] 0.65 0.95
} -returnCodes error -match glob -result {*band 1 has no record*}

test bands-5 {a record with a non-integer code fails} -body {
    band_table {{band x 0.8 6.4e7}}
} -returnCodes error -match glob -result {*not an integer*}

test bands-5b {a garbled record fails} -body {
    band_table {{band 3 0.8 6.4e7 extra}}
} -returnCodes error -match glob -result {*not 'band code vctrl freq'*}

test bands-5c {a frequency that is not a number fails} -body {
    band_table {{band 3 0.8 6.4e7x}}
} -returnCodes error -match glob -result {*'6.4e7x' is not a number*}

test bands-5d {a point without a whole clock period fails} -body {
    band_table {{band 3 0.45 0} {band 3 0.55 2.1e7}}
} -returnCodes error -match glob -result {*band 3 has no whole clock period at 0.45 V*}

test bands-5e {a second record of one point fails} -body {
    band_table {{band 3 0.80 6.4e7} {band 3 0.8 6.5e7}}
} -returnCodes error -match glob -result {*band 3 has two records at 0.8 V*}

test bands-6 {local gains of every band in Hz per volt, narrow band low or high} -body {
    set result {}
    foreach narrow {0 15} {
        set gains [lsort -real [band_gains [band_table [sweep_lines $narrow]]]]
        lappend result [llength $gains] [format %.4g [lindex $gains 0]] [format %.4g [lindex $gains end]]
    }
    set result
} -result {128 2e+07 7e+07 128 2e+07 7e+07}

proc moved {lines code freq} {
    return [band_table [concat [without $lines "band $code 0.80 *"] [list "band $code 0.80 $freq"]]]
}

test bands-7 {largest step at the calibration voltage, either end} -body {
    list [band_step [moved [sweep_lines] 0 2.9e7] 0.8] [band_step [moved [sweep_lines] 15 9.4e7] 0.8]
} -result {7000000.0 6000000.0}

test bands-7b {least step at the calibration voltage, either end} -body {
    list [lindex [lsort -real [band_steps [moved [sweep_lines] 0 3.3e7] 0.8]] 0] \
         [lindex [lsort -real [band_steps [moved [sweep_lines] 15 9.0e7] 0.8]] 0]
} -result {3000000.0 2000000.0}

test bands-8 {a band without records around the voltage fails} -body {
    band_step [band_table {{band 0 0.65 3e7} {band 1 0.8 3.4e7}}] 0.8
} -returnCodes error -match glob -result {*band 0 has no record at or around 0.8 V*}

test bands-9 {band frequencies from records in any voltage order} -body {
    set table [band_table [read_lines [file join $cases bands_scrambled.log]]]
    list [band_at $table 0 0.65] [band_at $table 1 0.95] [band_at $table 2 0.80]
} -result {42000000.0 75000000.0 77000000.0}

test bands-10 {gains of each band in voltage order} -body {
    set gains {}
    foreach gain [band_gains [band_table [read_lines [file join $cases bands_scrambled.log]]]] {
        lappend gains [format %.2f [expr {$gain / 1e6}]]
    }
    set gains
} -result {53.33 86.67 66.67 73.33 106.67 80.00}

test bands-12 {a band with two voltages swapped fails} -body {
    overlap_counts [band_table [read_lines [file join $cases bands_swapped.log]]] 0.65 0.95
} -returnCodes error -match glob -result {*band 1 does not rise from 0.8 V to 0.95 V*}

test bands-13 {a whole sweep gives its levels} -body {
    band_sweep [band_table [sweep_lines]]
} -result {0.45 0.55 0.65 0.75 0.8 0.85 0.95 1.05 1.15}

test bands-14 {a sweep cut short inside a band fails} -body {
    band_sweep [band_table [lrange [sweep_lines] 0 end-4]]
} -returnCodes error -match glob -result {*band 15 has records at 5 levels, band 0 at 9*}

test bands-15 {a sweep cut short at a band's end fails} -body {
    band_sweep [band_table [lrange [sweep_lines] 0 end-9]]
} -returnCodes error -match glob -result {*band 15 has no record*}

test bands-16 {a sweep that misses a level in one band fails} -body {
    band_sweep [band_table [without [sweep_lines] {band 6 0.85 *}]]
} -returnCodes error -match glob -result {*band 6 has records at 8 levels, band 0 at 9*}

test bands-17 {a sweep that stops short of the window fails, either end} -body {
    set result {}
    foreach levels {{0.55 0.65 0.75 0.80 0.85 0.95 1.05 1.15} {0.45 0.55 0.65 0.75 0.80 0.85 0.95 1.05}} {
        lappend result [catch {band_sweep [band_table [sweep_lines -1 $levels]]} message] $message
    }
    set result
} -match glob -result {1 {*spans 0.55 to 1.15 V, not 0.45 to 1.15 V} 1 {*spans 0.45 to 1.05 V, not 0.45 to 1.15 V}}

test bands-18 {a sweep of too few levels fails} -body {
    band_sweep [band_table [sweep_lines -1 {0.45 0.55 0.65 0.80 0.95 1.05 1.15}]]
} -returnCodes error -match glob -result {*only 7 control voltages, not 8*}

test bands-19 {a band beyond the sweep fails} -body {
    band_sweep [band_table [concat [sweep_lines] {{band 16 0.8 9.6e7}}]]
} -returnCodes error -match glob -result {*records of 17 bands, not 16*}

test bands-20 {voltage at a frequency, inside and outside the band} -body {
    set table [band_table [sweep_lines]]
    list [format %.4f [band_voltage $table 8 64e6]] [format %.4f [band_voltage $table 8 60.5e6]] \
        [band_voltage $table 0 64e6] [band_voltage $table 15 64e6]
} -result {0.8000 0.7500 {} {}}

# Gains of 50 MHz/V from 0.4 to 0.6 V, 100 from 0.6 to 0.8 and 30 from 0.8 to 1.0
set curved [band_table {{band 0 0.4 1e7} {band 0 0.6 2e7} {band 0 0.8 4e7} {band 0 1.0 4.6e7}}]

test bands-21 {local gain interpolated between segment middles and held beyond} -body {
    set gains {}
    foreach v {0.4 0.45 0.6 0.65 0.7 0.8 0.9 1.0} {
        lappend gains [format %.1f [expr {[band_slope $curved 0 $v] / 1e6}]]
    }
    set gains
} -result {50.0 50.0 75.0 87.5 100.0 65.0 30.0 30.0}

test bands-22 {a local gain outside the records fails} -body {
    band_slope $curved 0 1.05
} -returnCodes error -match glob -result {*band 0 has no record at or around 1.05 V*}

test bands-23 {least gain over an excursion, low or high segment least} -body {
    list [format %.1f [expr {[band_least_gain $curved 0 0.65 0.75] / 1e6}]] \
         [format %.1f [expr {[band_least_gain $curved 0 0.55 0.75] / 1e6}]] \
         [format %.1f [expr {[band_least_gain $curved 0 0.65 0.85] / 1e6}]] \
         [format %.1f [expr {[band_least_gain $curved 0 0.30 0.62] / 1e6}]]
} -result {100.0 50.0 30.0 50.0}

test bands-24 {an excursion outside the records fails} -body {
    band_least_gain $curved 0 1.0 1.2
} -returnCodes error -match glob -result {*band 0 has no records between 1.0 and 1.2 V*}

test bands-25 {lock band is the code nearest the target, from above or below} -body {
    list [lock_band [band_table [sweep_lines]]] \
         [lock_band [band_table {{band 0 0.8 61e6} {band 1 0.8 65e6}}]] \
         [lock_band [band_table {{band 0 0.8 63e6} {band 1 0.8 67e6}}]] \
         [lock_band [band_table {{band 0 0.8 62e6} {band 1 0.8 66e6}}]]
} -result {8 1 0 0}

test bands-26 {lock point is the lock band and where it runs at the target} -body {
    lassign [lock_point [band_table [sweep_lines]]] code voltage
    list $code [format %.4f $voltage]
} -result {8 0.8000}

test bands-26b {a lock band that does not reach the target fails} -body {
    lock_point [band_table {{band 0 0.6 61e6} {band 0 0.8 62e6} {band 1 0.6 66e6} {band 1 0.8 67e6}}]
} -returnCodes error -match glob -result {*lock band 0 does not reach 64.0 MHz*}

proc bands_script {lines} {
    set folder [makeDirectory bandsrun]
    set handle [open [file join $folder run.log] w]
    puts $handle [join $lines \n]
    close $handle
    set status [catch {exec tclsh [file join $::root meas bands.tcl] $folder} output]
    removeDirectory bandsrun
    return [list $status $output]
}

test bands-11 {the bands script reads the sweep of three levels} -body {
    bands_script [concat {{Circuit: bands} {power_uw = 120.0}} [sweep_lines 3 {0.45 0.80 1.15}]]
} -result {0 {overlap_min_counts = 13.75
code_64mhz = 8
step_min_mhz = 4.000
step_max_mhz = 4.000
band00_mhz = 32.000
band01_mhz = 36.000
band02_mhz = 40.000
band03_mhz = 44.000
band04_mhz = 48.000
band05_mhz = 52.000
band06_mhz = 56.000
band07_mhz = 60.000
band08_mhz = 64.000
band09_mhz = 68.000
band10_mhz = 72.000
band11_mhz = 76.000
band12_mhz = 80.000
band13_mhz = 84.000
band14_mhz = 88.000
band15_mhz = 92.000}}

test bands-11b {the bands script fails on a sweep cut short} -body {
    bands_script [lrange [sweep_lines] 0 end-4]
} -match glob -result {1 {bands.tcl: ditlok_meas: band 15 has records at 5 levels, band 0 at 9*}}

test bands-11d {the bands script fails on a sweep without the calibration voltage} -body {
    bands_script [sweep_lines 3 {0.45 0.70 1.15}]
} -match glob -result {1 {bands.tcl: ditlok_meas: the sweep has no record at 0.8 V*}}

test bands-11e {the bands script fails on a sweep short of the window's top} -body {
    bands_script [sweep_lines 3 {0.45 0.80 1.10}]
} -match glob -result {1 {bands.tcl: ditlok_meas: the sweep spans 0.45 to 1.1 V, not 0.45 to 1.15 V*}}

test bands-11c {the bands script fails without records} -body {
    bands_script {{Circuit: bands} {power_uw = 120.0}}
} -match glob -result {1 {bands.tcl: ditlok_meas: no band records*}}

test mismatch-6 {pump current is the mean of up and down at one voltage} -body {
    near [pump_current [pump_rows 5.2e-6 5.1e-6] 0.8] 5.025e-6 1e-12
} -result 1

test mismatch-7 {a sweep without the voltage fails} -body {
    pump_current [pump_rows 5.2e-6 5.1e-6] 1.3001
} -returnCodes error -match glob -result {*no point at 1.3001 V*}

# ---- Loop --------------------------------------------------------------------------

proc filter_rows {r1 c1 c2 {bias 0}} {
    set rows {}
    set pi 3.141592653589793
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {1e3 * 10 ** ($i * 0.05)}]
        set w [expr {2 * $pi * $f}]
        # Z = (1 + j w R1 C1) / (j w (C1 + C2 + j w R1 C1 C2))
        set ar [expr {1.0}]
        set ai [expr {$w * $r1 * $c1}]
        set br [expr {-$w * $w * $r1 * $c1 * $c2}]
        set bi [expr {$w * ($c1 + $c2)}]
        set den [expr {$br * $br + $bi * $bi}]
        set zr [expr {($ar * $br + $ai * $bi) / $den}]
        set zi [expr {($ai * $br - $ar * $bi) / $den}]
        if {$bias > 0} {
            # in parallel with a bench bias resistor: Z Rb / (Z + Rb)
            set nr [expr {$zr * $bias}]
            set ni [expr {$zi * $bias}]
            set dr [expr {$zr + $bias}]
            set di $zi
            set dd [expr {$dr * $dr + $di * $di}]
            set zr [expr {($nr * $dr + $ni * $di) / $dd}]
            set zi [expr {($ni * $dr - $nr * $di) / $dd}]
        }
        lappend rows [list $f $zr $zi]
    }
    return $rows
}

test loop-1 {filter values come back from their impedance} -body {
    set values [filter_values [filter_rows 36e3 45e-12 4.5e-12]]
    list [format %.1f [expr {[dict get $values r1] / 1e3}]] \
         [format %.2f [expr {[dict get $values c1] * 1e12}]] \
         [format %.2f [expr {[dict get $values c2] * 1e12}]]
} -result {36.0 45.00 4.50}

test loop-1b {a 1 GOhm bench bias resistor does not move R1} -body {
    set values [filter_values [filter_rows 36e3 45e-12 4.5e-12 1e9]]
    near [expr {[dict get $values r1] / 1e3}] 36.0 0.36
} -result 1

test loop-2 {phase margin of the planned constants} -body {
    # 55.23 degrees from the closed form at 240 kHz
    near [phase_margin [filter_rows 36e3 45e-12 4.5e-12] 5e-6 70e6] 55.23 0.15
} -result 1

test loop-3 {half the VCO gain crosses below the zero's lead} -body {
    # 47.35 degrees from the closed form at 139 kHz
    near [phase_margin [filter_rows 36e3 45e-12 4.5e-12] 5e-6 35e6] 47.35 0.15
} -result 1

test loop-4 {a gain that never crosses unity fails} -body {
    phase_margin [lrange [filter_rows 36e3 45e-12 4.5e-12] 0 5] 5e-6 70e6
} -returnCodes error -match glob -result {*does not cross unity*}

test loop-5 {window margin subtracts Ip R1 and the search residual} -body {
    format %.4f [window_margin 0.18 4e6 60e6]
} -result 0.1033

test loop-6 {window margin takes one count when the band step is smaller} -body {
    format %.4f [window_margin 0.18 1e6 50e6]
} -result 0.1300

proc impedance_rows {name} {
    set rows {}
    foreach line [read_lines [file join $::cases $name]] {
        lappend rows $line
    }
    return $rows
}

test loop-7 {no filter impedance fails} -body {
    filter_values {}
} -returnCodes error -match glob -result {*too few filter impedance points*}

test loop-8 {a filter impedance row with a missing column fails} -body {
    filter_values [impedance_rows lfz_missing_column.dat]
} -returnCodes error -match glob -result {*row 6 is not 'freq re im'*}

test loop-9 {a garbled filter impedance value fails} -body {
    filter_values [impedance_rows lfz_garbled.dat]
} -returnCodes error -match glob -result {*'3.6e+04x' is not a number (filter impedance row 6)*}

test lead-1 {peak lead of C2 = C1/12 from the closed form} -body {
    # atan((b - 1) / (2 sqrt(b))) with b = 1 + C1/C2 = 13 gives 59.00 degrees
    near [filter_lead [filter_rows 43e3 45e-12 3.75e-12]] 59.00 0.02
} -result 1

test lead-2 {a quarter of C1 moved onto C2 takes the lead to 32 degrees} -body {
    # C1 33.75 pF and C2 15 pF: b = 3.25, 31.97 degrees
    near [filter_lead [filter_rows 43e3 33.75e-12 15e-12]] 31.97 0.02
} -result 1

test lead-3 {the peak is found in either row order} -body {
    set rows [filter_rows 43e3 45e-12 3.75e-12]
    list [format %.2f [filter_lead $rows]] [format %.2f [filter_lead [lreverse $rows]]]
} -result {59.00 59.00}

test lead-4 {a table that stops below the peak fails} -body {
    filter_lead [lrange [filter_rows 43e3 45e-12 3.75e-12] 0 40]
} -returnCodes error -match glob -result {*peaks at an end of the table*}

test lead-5 {a garbled impedance value fails} -body {
    filter_lead [impedance_rows lfz_garbled.dat]
} -returnCodes error -match glob -result {*'3.6e+04x' is not a number (filter impedance row 6)*}

test lead-6 {a row with a missing column fails} -body {
    filter_lead [impedance_rows lfz_missing_column.dat]
} -returnCodes error -match glob -result {*row 6 is not 'freq re im'*}

test lead-7 {the lfz script fails with a message on a missing record} -setup {
    set folder [makeDirectory lfzrun]
} -body {
    list [catch {exec tclsh [file join $root meas lfz.tcl] $folder} message] \
        [string match "*lfz.tcl: ditlok_meas: cannot read*lfz.dat*" $message]
} -cleanup {
    removeDirectory lfzrun
} -result {1 1}

test lead-8 {the lfz script prints the lead and the filter values} -setup {
    set folder [makeDirectory lfzrun]
    set handle [open [file join $folder lfz.dat] w]
    foreach row [filter_rows 43e3 45e-12 3.75e-12] {
        lassign $row f re im
        puts $handle "$f $re $f $im"
    }
    close $handle
} -body {
    exec tclsh [file join $root meas lfz.tcl] $folder
} -cleanup {
    removeDirectory lfzrun
} -result {lead_peak_deg = 59.00
r1_kohm = 42.997
c1_pf = 44.999
c2_pf = 3.750}

# ---- Files ------------------------------------------------------------------------

test files-1 {a missing record file fails} -body {
    read_edges [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test files-2 {a line with three fields fails} -body {
    read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not 'kind = time'*}

test files-3 {a time that is not a number fails} -body {
    read_edges [file join $cases edges_bad_number.txt]
} -returnCodes error -match glob -result {*'two-hundred-ns' is not a number*}

test files-4 {the lock script fails with a message on a missing folder} -body {
    set script [file join $root meas lock.tcl]
    list [catch {exec tclsh $script [file join $cases no_such_folder]} message] \
        [string match "*lock.tcl: ditlok_meas: cannot read*" $message]
} -result {1 1}

test files-5 {the lock script prints every figure of a good record} -setup {
    set folder [makeDirectory lockrun]
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 decaying]
    set edges [add_offsets [add_clocks $edges 13.5e-6 64e6] alternating]
    dict set edges up_rise 3.13e-6
    dict set edges up_width 15e-9
    write_file [file join $folder edges.txt] [edge_text $edges]
    set text ""
    for {set i 0} {$i <= 250} {incr i} {
        append text "[expr {13.73e-6 + $i * 1e-8}] [expr {0.8 + ($i % 2) * 0.004}]\n"
    }
    write_file [file join $folder vctrl.dat] $text
    write_file [file join $folder run.sp] "* run at tt\n.temp 27\n.include cells.spice\nxdut a b c\n"

    # A stand-in for ngspice answers the probe deck with known drops.
    set tools [makeDirectory locktools]
    write_file [file join $tools ngspice] \
        "#!/bin/sh\necho 'ipr1_up_v = 0.180'\necho 'ipr1_dn_v = 0.170'\n"
    file attributes [file join $tools ngspice] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) "$tools:$saved_path"
} -body {
    set figures [figures_of [exec tclsh [file join $root meas lock.tcl] $folder]]
    dict with figures {
        list $t_lock_us $ripple_mv $vctrl_low_v $vctrl_high_v $first_pulse_ns $fout_mhz $offset_ns
    }
} -cleanup {
    set ::env(PATH) $saved_path
    removeDirectory lockrun
    removeDirectory locktools
} -result {8.6550 4.000 0.6320 0.9820 15.000 64.00000 0.2000}

test files-5b {the probe deck runs behind the run's header with the lock voltage} -setup {
    set folder [makeDirectory probe]
    write_file [file join $folder run.sp] "* run at ss\n.temp -40\n.include cells.spice\nxdut a b c\n"
    set tools [makeDirectory probetools]
    write_file [file join $tools ngspice] "#!/bin/sh\necho 'ipr1_up_v = 0.2'\n"
    file attributes [file join $tools ngspice] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) "$tools:$saved_path"
} -body {
    follow_up $folder [file join $root benches lock_probe.sp] {vlock 0.8125}
    set deck [read_lines [file join $folder lock_probe.sp]]
    list [lrange $deck 0 3] [lsearch -exact $deck "xdut a b c"] \
        [expr {[lsearch -glob $deck "xprobeu *"] > 3}]
} -cleanup {
    set ::env(PATH) $saved_path
    removeDirectory probe
    removeDirectory probetools
} -result {{{* run at ss} {.temp -40} {.include cells.spice} {.param vlock = 0.8125}} -1 1}

test files-5c {a run deck without its cells fails} -body {
    signoff_header {{* run at tt} {.temp 27} {xdut a b c}}
} -returnCodes error -match glob -result {*no '.include cells.spice'*}

test files-5d {a failed probe run fails the lock script} -setup {
    set folder [makeDirectory failedprobe]
    write_file [file join $folder run.sp] "* run at tt\n.include cells.spice\n"
    set tools [makeDirectory failedtools]
    write_file [file join $tools ngspice] "#!/bin/sh\necho 'Error: unknown subckt: ditlok_cp'\n"
    file attributes [file join $tools ngspice] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) "$tools:$saved_path"
} -body {
    follow_up $folder [file join $root benches lock_probe.sp] {vlock 0.8}
} -cleanup {
    set ::env(PATH) $saved_path
    removeDirectory failedprobe
    removeDirectory failedtools
} -returnCodes error -match glob -result {*ngspice reports for lock_probe: Error: unknown subckt*}

proc write_vctrl {folder from count} {
    set text ""
    for {set i 0} {$i <= $count} {incr i} {
        append text "[expr {$from + $i * 1e-8}] [expr {0.8 + ($i % 2) * 0.004}]\n"
    }
    write_file [file join $folder vctrl.dat] $text
}

test files-6 {the relock script judges both locks} -setup {
    set folder [makeDirectory relockrun]
    set edges [dict create enable_first 0.23e-6 release_first 3.0e-6 disable 8.23e-6 \
                   enable 9.23e-6 release 12.0e-6 stop 25.23e-6]
    for {set k 0} {10e-9 + 125e-9 * $k < 25.23e-6} {incr k} {
        set t [expr {10e-9 + 125e-9 * $k}]
        dict lappend edges ref $t
        set offset 0.3e-9
        if {abs($t - 5.01e-6) < 1e-9}  {set offset 1.5e-9}
        if {abs($t - 14.26e-6) < 1e-9} {set offset -1.2e-9}
        if {($t > 3.1e-6 && $t < 8.2e-6) || $t > 12.1e-6} {
            dict lappend edges div [expr {$t + $offset}]
        }
    }
    set edges [add_offsets [add_clocks $edges 22.5e-6 64.016e6] alternating]
    dict set edges dn_rise 12.13e-6
    dict set edges dn_width 7e-9
    write_file [file join $folder edges.txt] [edge_text $edges]
    write_vctrl $folder 22.73e-6 250
} -body {
    set figures [figures_of [exec tclsh [file join $root meas relock.tcl] $folder]]
    dict with figures {
        list $t_lock_first_us $t_lock_us $fout_mhz $offset_ns $first_pulse_ns $ripple_mv $vctrl_lock_v
    }
} -cleanup {
    removeDirectory relockrun
} -result {4.7800 5.0300 64.01600 0.2000 7.000 4.000 0.8020}

test files-7 {the gap script prints the excursion, the phase and the relock} -setup {
    set folder [makeDirectory gaprun]
    set edges [gap_edges 2e-6 recovering]
    set edges [add_offsets [add_clocks $edges 23.5e-6 64e6] alternating]
    write_file [file join $folder edges.txt] [edge_text $edges]
    write_file [file join $folder run.log] \
        "vctrl_before_v = 0.80\nvctrl_gap_min_v = 0.55\nvctrl_gap_max_v = 0.83\n"
} -body {
    exec tclsh [file join $root meas relock_gap.tcl] $folder
} -cleanup {
    removeDirectory gaprun
} -result {gap_us = 2.000
vctrl_excursion_mv = -250.0
phase_first_ns = 40.000
phase_worst_ns = 40.000
slipped_cycles = 0
t_relock_us = 1.6550
relocked = 1
fout_mhz = 64.00000
offset_ns = 0.2000}

test files-8 {the gap script prints no lock figures when the loop stays unlocked} -setup {
    set folder [makeDirectory gaprun]
    set edges [gap_edges 2e-6 {apply {t {
        if {$t < 8.23e-6} {return 0.3e-9}
        return 5e-9
    }}}]
    write_file [file join $folder edges.txt] [edge_text $edges]
    write_file [file join $folder run.log] \
        "vctrl_before_v = 0.80\nvctrl_gap_min_v = 0.78\nvctrl_gap_max_v = 0.95\n"
} -body {
    set figures [figures_of [exec tclsh [file join $root meas relock_gap.tcl] $folder]]
    list [dict get $figures vctrl_excursion_mv] [dict get $figures relocked] \
        [dict exists $figures fout_mhz]
} -cleanup {
    removeDirectory gaprun
} -result {150.0 0 0}

# ---- Command benches -------------------------------------------------------------

test bench-1 {the release delay counts from the last reference edge before it} -body {
    set edges [dict create ref {1.0e-6 1.125e-6 1.25e-6} release 1.1256e-6]
    format %.3e [release_delay $edges]
} -result 6.000e-10

test bench-2 {a release before every reference edge fails} -body {
    release_delay [dict create ref {1.0e-6 1.125e-6} release 0.5e-6]
} -returnCodes error -result {ditlok_meas: no reference edge before the release}

test bench-3 {a bench deck gets the header, its includes written out and a parameter set} -setup {
    set project [makeDirectory project]
    file mkdir [file join $project benches] [file join $project spice] [file join $project run]
    write_file [file join $project benches probe.sp] \
        "* probe bench\n.include spice/top.spice\n.param trun = 16u\n.param tstop = {trun}\n.end\n"
    write_file [file join $project spice top.spice] \
        "* top level\n.model cosim d_cosim (simulation=\"\$ROOT/build/x.so\")\n"
} -body {
    set path [bench_deck $project [file join $project run] probe /h/header.spice /h/cells.spice \
        {trun 12u}]
    read_lines $path
} -cleanup {
    removeDirectory project
} -match glob -result [list {* probe bench} {.include /h/header.spice} {.include /h/cells.spice} \
    {* top level} {.model cosim d_cosim (simulation="*/project/build/x.so")} \
    {.param trun = 12u} {.param tstop = {trun}} .end]

test bench-4 {a parameter that the deck does not set fails} -setup {
    set project [makeDirectory project]
    file mkdir [file join $project benches] [file join $project run]
    write_file [file join $project benches probe.sp] "* probe bench\n.param trun = 16u\n.end\n"
} -body {
    bench_deck $project [file join $project run] probe h.spice c.spice {tstop 12u}
} -cleanup {
    removeDirectory project
} -returnCodes error -result {ditlok_meas: probe.sp has no .param tstop}

test bench-5 {a failed measure is passed only when its name may fail} -body {
    set lines {{Note: ok} {Error: measure  tedge  when(WHEN) : out of interval} {ref = 1}}
    list [ngspice_failure $lines {tedge}] [ngspice_failure $lines {other}] [ngspice_failure $lines]
} -result {{} {Error: measure  tedge  when(WHEN) : out of interval} {Error: measure  tedge  when(WHEN) : out of interval}}

test bench-7 {the failed line of an expected measure passes too, another measure's does not} -body {
    set lines {{ meas tran tedge when v(xpll.refi)=9.000000e-01 rise=9.900000e+01 failed!}
               { meas tran tdiff trig v(a) val=0.9 rise=1 failed!}}
    list [ngspice_failure [lrange $lines 0 0] {tedge}] [ngspice_failure $lines {tedge}]
} -result {{} { meas tran tdiff trig v(a) val=0.9 rise=1 failed!}}

test bench-6 {another error still fails beside an expected measure} -body {
    ngspice_failure {{Error: measure  tedge  when(WHEN) : out of interval} {Error: no such vector x}} {tedge}
} -result {Error: no such vector x}

# ---- Logic bench runner -----------------------------------------------------------

# Stand-ins for iverilog and vvp; vvp prints the given text and exits with
# the given status.
proc logic_tools {folder text status} {
    write_file [file join $folder iverilog] "#!/bin/sh\nexit 0\n"
    write_file [file join $folder vvp] "#!/bin/sh\ncat <<'END'\n${text}END\nexit $status\n"
    foreach tool {iverilog vvp} {
        file attributes [file join $folder $tool] -permissions 0755
    }
}

proc run_logic {text status} {
    global root
    set tools [makeDirectory logictools]
    set run [makeDirectory logicrun]
    logic_tools $tools $text $status
    set saved_path $::env(PATH)
    set ::env(PATH) "$tools:$saved_path"
    set code [catch {exec tclsh [file join $root benches logic.tcl] $run 2>@1} output]
    set ::env(PATH) $saved_path
    removeDirectory logictools
    removeDirectory logicrun
    return [list $code $output]
}

test logic-1 {the runner passes the bench's counts on} -body {
    run_logic "FAIL band 8 found\nchecks = 796\nfailures = 3\nx_outputs = 2\n" 0
} -result {0 {FAIL band 8 found
failures = 3
x_outputs = 2
checks = 796}}

test logic-2 {a bench that prints no failure count fails} -body {
    lassign [run_logic "checks = 796\nx_outputs = 0\n" 0] code output
    list $code [string match "*has no 'failures'*" $output]
} -result {1 1}

test logic-3 {a bench that stops early fails} -body {
    lassign [run_logic "checks = 12\nfailures = 0\nx_outputs = 0\n" 0] code output
    list $code [string match "*fewer than 100 checks*" $output]
} -result {1 1}

test logic-4 {a crashed simulation fails} -body {
    lassign [run_logic "failures = 0\n" 1] code output
    list $code [string match "*vvp failed*" $output]
} -result {1 1}

cleanupTests
