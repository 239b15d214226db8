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

test lock-4 {a divider edge that lags past the end of the record is not judged} -body {
    # The last reference edge lies 20 ns before the stop and its divider edge
    # would come 0.5 ns after the stop.
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.2e-6 {apply {t {return 0.5e-9}}}]
    dict set edges stop [list [expr {[lindex [dict get $edges ref] end] + 20e-9}]]
    expr {[lock_time $edges] * 1e6 < 3.3}
} -result 1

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

test offset-1 {static offset is the mean absolute gap over the last 16 cycles} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {
        return [expr {$t > 14e-6 ? -0.25e-9 : 0.75e-9}]
    }}}]
    format %.3f [expr {[static_offset $edges] * 1e9}]
} -result 0.250

test offset-2 {a missing divider edge in the window fails} -body {
    set edges [synthetic_edges 0.23e-6 3.0e-6 16.23e-6 {apply {t {return 0.1e-9}}}]
    dict set edges div [lrange [dict get $edges div] 0 end-5]
    static_offset $edges
} -returnCodes error -match glob -result {*no divider edge*}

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

test pulse-1 {the UP pulse is taken when it rises first} -body {
    set edges [dict create release 3.0e-6 up_rise 3.1e-6 up_fall 3.112e-6 \
                   dn_rise 3.105e-6 dn_fall 3.1055e-6]
    format %.1f [expr {[first_pulse $edges] * 1e9}]
} -result 12.0

test pulse-2 {the DN pulse is taken when it rises first} -body {
    set edges [dict create release 3.0e-6 dn_rise 3.1e-6 dn_fall 3.112e-6 \
                   up_rise 3.105e-6 up_fall 3.1055e-6]
    format %.1f [expr {[first_pulse $edges] * 1e9}]
} -result 12.0

test pulse-3 {a pulse that never ends fails} -body {
    first_pulse [dict create release 3.0e-6 up_rise 3.1e-6]
} -returnCodes error -match glob -result {*never ends*}

test pulse-4 {no pulse after release fails} -body {
    first_pulse [dict create release 3.0e-6]
} -returnCodes error -match glob -result {*no UP or DN pulse*}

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

# ---- Bands ------------------------------------------------------------------------

proc band_lines {narrow} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set centre [expr {32e6 + 4e6 * $code}]
        set span [expr {$code == $narrow ? 3e6 : 10e6}]
        lappend lines "band $code 0.65 [expr {$centre - $span}]"
        lappend lines "band $code 0.80 $centre"
        lappend lines "band $code 0.95 [expr {$centre + $span}]"
    }
    return $lines
}

test bands-1 {least overlap in counts of 2 MHz, narrow band low} -body {
    format %.2f [overlap_counts [band_table [band_lines 3]]]
} -result 4.50

test bands-2 {least overlap in counts of 2 MHz, narrow band high} -body {
    format %.2f [overlap_counts [band_table [band_lines 12]]]
} -result 4.50

test bands-3 {band frequency at the calibration voltage} -body {
    band_at [band_table [band_lines 3]] 8 0.8
} -result 64000000.0

test bands-4 {a missing band fails} -body {
    overlap_counts [band_table [read_lines [file join $cases bands_missing_code.log]]]
} -returnCodes error -match glob -result {*band 1 has no record*}

test bands-5 {a record with a non-integer code fails} -body {
    band_table {{band x 0.8 6.4e7}}
} -returnCodes error -match glob -result {*not an integer*}

test bands-6 {local gains of every band in Hz per volt} -body {
    set gains [lsort -real [band_gains [band_table [band_lines 3]]]]
    list [llength $gains] [format %.4g [lindex $gains 0]] [format %.4g [lindex $gains end]]
} -result {32 2e+07 6.667e+07}

test bands-7 {largest step at the calibration voltage, either end} -body {
    set low  [band_table [concat {{band 0 0.8 2.9e7}} [lrange [band_lines 3] 3 end]]]
    set high [band_table [concat [lrange [band_lines 3] 0 end-3] {{band 15 0.8 9.7e7}}]]
    list [band_step $low 0.8] [band_step $high 0.8]
} -result {7000000.0 9000000.0}

test bands-8 {a band without a record at the voltage fails} -body {
    band_step [band_table {{band 0 0.65 3e7} {band 1 0.8 3.4e7}}] 0.8
} -returnCodes error -match glob -result {*band 0 has no record at 0.8 V*}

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
    for {set t 14.0e-6} {$t < 16.23e-6} {set t [expr {$t + 1.0 / 64e6}]} {
        dict lappend edges clk $t
    }
    dict set edges up_rise 3.13e-6
    dict set edges up_fall 3.145e-6
    set text ""
    dict for {kind times} $edges {
        foreach t $times {append text "$kind = $t\n"}
    }
    write_file [file join $folder edges.txt] $text
    set text ""
    for {set i 0} {$i <= 200} {incr i} {
        append text "[expr {14.23e-6 + $i * 1e-8}] [expr {0.8 + ($i % 2) * 0.004}]\n"
    }
    write_file [file join $folder vctrl.dat] $text
    write_file [file join $folder run.log] "ipr1_up_v = 0.180\nipr1_dn_v = 0.170\n"
} -body {
    set output [exec tclsh [file join $root meas lock.tcl] $folder]
    set figures [dict create]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    list [dict get $figures t_lock_us] [dict get $figures ripple_mv] \
        [dict get $figures vctrl_low_v] [dict get $figures vctrl_high_v] \
        [dict get $figures first_pulse_ns] [dict get $figures fout_mhz]
} -cleanup {
    removeDirectory lockrun
} -result {8.6550 4.000 0.6320 0.9820 15.000 64.00000}

cleanupTests
