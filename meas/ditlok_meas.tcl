# ---------------------------------------------------------------------------
# ditlok_meas.tcl -- measurements behind the Ditlok bench figures
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide ditlok_meas 1.0

namespace eval ::ditlok::meas {
    namespace export *
    variable lock_tolerance 1e-9
    variable window_cycles  16
}

# ---- Input files ------------------------------------------------------------

proc ::ditlok::meas::read_lines {path} {
    if {![file readable $path]} {
        error "ditlok_meas: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {lappend lines $line}
    }
    if {[llength $lines] == 0} {
        error "ditlok_meas: $path is empty"
    }
    return $lines
}

proc ::ditlok::meas::number {text where} {
    if {![string is double -strict $text]} {
        error "ditlok_meas: '$text' is not a number ($where)"
    }
    return [expr {double($text)}]
}

# Edge records are lines of a kind and a time in seconds, as ngspice's print
# writes them, e.g. "ref = 1.2500000000e-07".
proc ::ditlok::meas::read_edges {path} {
    set edges [dict create]
    set row 0
    foreach line [read_lines $path] {
        incr row
        if {[llength $line] != 3 || [lindex $line 1] ne "="} {
            error "ditlok_meas: $path line $row is not 'kind = time': $line"
        }
        lassign $line kind equals value
        dict lappend edges $kind [number $value "$path line $row"]
    }
    foreach kind [dict keys $edges] {
        dict set edges $kind [lsort -real [dict get $edges $kind]]
    }
    return $edges
}

# Rows of numbers with at least the given number of columns.
proc ::ditlok::meas::read_table {path columns} {
    set rows {}
    set row 0
    foreach line [read_lines $path] {
        incr row
        if {[llength $line] < $columns} {
            error "ditlok_meas: $path line $row has fewer than $columns columns"
        }
        set values {}
        foreach field $line {
            lappend values [number $field "$path line $row"]
        }
        lappend rows $values
    }
    return $rows
}

proc ::ditlok::meas::single {edges kind} {
    if {![dict exists $edges $kind]} {
        error "ditlok_meas: no '$kind' record"
    }
    return [lindex [dict get $edges $kind] 0]
}

proc ::ditlok::meas::series {edges kind} {
    if {![dict exists $edges $kind]} {
        return {}
    }
    return [dict get $edges $kind]
}

# ---- Lock ---------------------------------------------------------------------

proc ::ditlok::meas::median_spacing {times} {
    if {[llength $times] < 3} {
        error "ditlok_meas: too few reference edges to find the period"
    }
    set gaps {}
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    set gaps [lsort -real $gaps]
    return [lindex $gaps [expr {[llength $gaps] / 2}]]
}

proc ::ditlok::meas::nearest_index {times t} {
    set index ""
    set best ""
    set position 0
    foreach x $times {
        set gap [expr {abs($x - $t)}]
        if {$best eq "" || $gap < $best} {
            set best $gap
            set index $position
        }
        incr position
    }
    return $index
}

proc ::ditlok::meas::nearest {times t} {
    set index [nearest_index $times $t]
    if {$index eq ""} {return ""}
    return [expr {abs([lindex $times $index] - $t)}]
}

# Reference edges after enable and at least half a period before the stop.
proc ::ditlok::meas::judged_refs {edges} {
    set enable [single $edges enable]
    set stop   [single $edges stop]
    set refs   [series $edges ref]
    set period [median_spacing $refs]
    set judged {}
    foreach t $refs {
        if {$t >= $enable && $t <= $stop - $period / 2.0} {
            lappend judged $t
        }
    }
    if {[llength $judged] == 0} {
        error "ditlok_meas: no reference edge lies between enable and the stop"
    }
    return [list $judged $period]
}

# Lock time in seconds from enable to the last judged reference edge whose
# nearest divider edge is more than the tolerance away, or that has none
# within half a period. Calibration has no divider edges, so it counts as
# unlocked.
proc ::ditlok::meas::lock_time {edges} {
    variable lock_tolerance
    lassign [judged_refs $edges] judged period
    set enable [single $edges enable]
    set divs   [series $edges div]
    set last_unlocked ""
    foreach t $judged {
        set gap [nearest $divs $t]
        if {$gap eq "" || $gap > $period / 2.0 || $gap > $lock_tolerance} {
            set last_unlocked $t
        }
    }
    if {$last_unlocked eq ""} {
        return 0.0
    }
    return [expr {$last_unlocked - $enable}]
}

# Mean absolute reference-to-divider offset over the last judged cycles. The
# deck measures each offset as one difference ("offset" records) at the
# reference edges that it lists as "window_ref", which must be exactly those
# cycles.
proc ::ditlok::meas::static_offset {edges} {
    variable window_cycles
    lassign [judged_refs $edges] judged period
    if {[llength $judged] < $window_cycles} {
        error "ditlok_meas: fewer than $window_cycles judged reference edges"
    }
    set window  [lrange $judged end-[expr {$window_cycles - 1}] end]
    set listed  [series $edges window_ref]
    set offsets [series $edges offset]
    if {[llength $listed] != $window_cycles || [llength $offsets] != $window_cycles} {
        error "ditlok_meas: [llength $offsets] offsets at [llength $listed] reference edges, not $window_cycles"
    }
    foreach t $window listed_t $listed {
        if {abs($t - $listed_t) > 1e-12} {
            error "ditlok_meas: the offsets are not taken at the last $window_cycles judged reference edges"
        }
    }
    set sum 0.0
    foreach offset $offsets {
        if {abs($offset) > $period / 2.0} {
            error "ditlok_meas: offset $offset is more than half a period"
        }
        set sum [expr {$sum + abs($offset)}]
    }
    return [expr {$sum / $window_cycles}]
}

# Start of the last window of whole reference periods before the stop.
proc ::ditlok::meas::window_start {edges} {
    variable window_cycles
    set period [median_spacing [series $edges ref]]
    return [expr {[single $edges stop] - $window_cycles * $period}]
}

# Mean output frequency from the clock edges of the last window.
proc ::ditlok::meas::mean_frequency {edges} {
    variable window_cycles
    set stop  [single $edges stop]
    set start [window_start $edges]
    set clocks {}
    foreach t [series $edges clk] {
        if {$t >= $start && $t <= $stop} {lappend clocks $t}
    }
    if {[llength $clocks] < 2 * $window_cycles} {
        error "ditlok_meas: only [llength $clocks] clock edges in the last $window_cycles cycles"
    }
    set span [expr {[lindex $clocks end] - [lindex $clocks 0]}]
    return [expr {([llength $clocks] - 1) / $span}]
}

# Width of the first UP or DN pulse after release, whichever rises first. The
# deck measures each width as one difference ("up_width", "dn_width").
proc ::ditlok::meas::first_pulse {edges} {
    set release [single $edges release]
    set first ""
    foreach name {up dn} {
        set rises [series $edges ${name}_rise]
        if {[llength $rises] == 0} continue
        set rise [lindex $rises 0]
        if {$rise < $release} {
            error "ditlok_meas: $name rises before release"
        }
        set widths [series $edges ${name}_width]
        if {[llength $widths] != 1} {
            error "ditlok_meas: $name pulse at $rise has [llength $widths] width records, not one"
        }
        set width [lindex $widths 0]
        if {$width <= 0} {
            error "ditlok_meas: $name pulse at $rise has width $width"
        }
        if {$first eq "" || $rise < [lindex $first 0]} {
            set first [list $rise $width]
        }
    }
    if {$first eq ""} {
        error "ditlok_meas: no UP or DN pulse after release"
    }
    return [lindex $first 1]
}

# Delay from the reference edge that ends the search to the release.
proc ::ditlok::meas::release_delay {edges} {
    set release [single $edges release]
    set before ""
    foreach t [series $edges ref] {
        if {$t <= $release} {set before $t}
    }
    if {$before eq ""} {
        error "ditlok_meas: no reference edge before the release"
    }
    return [expr {$release - $before}]
}

# ---- Reference gap ----------------------------------------------------------------

# Divider phase against the reference, in seconds and unwrapped, at every
# judged reference edge from the end of the gap ("enable") on. Divider edges
# are counted on from the one nearest the last reference edge before the gap
# ("gap_start"), where the loop must be locked, so a slipped cycle shows as a
# whole period. Positive means that the divider lags. After a slip the last
# reference edges have no divider edge of their count before the stop, and
# the walk ends there.
proc ::ditlok::meas::phase_walk {edges} {
    variable lock_tolerance
    set gap_start [single $edges gap_start]
    set gap_end   [single $edges enable]
    set stop      [single $edges stop]
    set refs      [series $edges ref]
    set divs      [series $edges div]
    set period    [median_spacing $refs]

    set anchor ""
    foreach t $refs {
        if {$t < $gap_start} {set anchor $t}
    }
    if {$anchor eq ""} {
        error "ditlok_meas: no reference edge before the gap"
    }
    set first [nearest_index $divs $anchor]
    if {$first eq "" || abs([lindex $divs $first] - $anchor) > $lock_tolerance} {
        error "ditlok_meas: the loop is not locked at the last reference edge before the gap"
    }

    set walk {}
    foreach t $refs {
        if {$t < $gap_end || $t > $stop - $period / 2.0} continue
        set count [expr {$first + round(($t - $anchor) / $period)}]
        if {$count >= [llength $divs]} break
        lappend walk [expr {[lindex $divs $count] - $t}]
    }
    if {[llength $walk] == 0} {
        error "ditlok_meas: no reference edge after the gap"
    }
    return $walk
}

# The value of largest magnitude, with its sign.
proc ::ditlok::meas::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "ditlok_meas: no values"
    }
    set largest [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($largest)} {set largest $value}
    }
    return $largest
}

# ---- Control voltage ------------------------------------------------------------

proc ::ditlok::meas::check_samples {samples} {
    if {[llength $samples] < 3} {
        error "ditlok_meas: too few control-voltage samples"
    }
    set previous ""
    foreach sample $samples {
        set t [lindex $sample 0]
        if {$previous ne "" && $t < $previous} {
            error "ditlok_meas: control-voltage samples are out of time order"
        }
        set previous $t
    }
}

# Level at one time, interpolated between the samples around it.
proc ::ditlok::meas::level_at {samples t} {
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        lassign $a ta va
        lassign $b tb vb
        if {$ta <= $t && $t <= $tb} {
            if {$tb == $ta} {return $vb}
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    error "ditlok_meas: no control-voltage sample at $t"
}

# Samples of the last window of reference periods before the stop, with
# levels interpolated at both ends. The record may start earlier. Its last
# sample may fall up to 1 ps short of the stop, because the stop is printed
# to ten digits.
proc ::ditlok::meas::window_samples {edges samples} {
    check_samples $samples
    set start [window_start $edges]
    set stop  [single $edges stop]
    set last  [lindex $samples end 0]
    if {[lindex $samples 0 0] > $start || $last < $stop - 1e-12} {
        error "ditlok_meas: control-voltage samples do not cover the last window"
    }
    set stop [expr {min($stop, $last)}]
    set cut [list [list $start [level_at $samples $start]]]
    foreach sample $samples {
        set t [lindex $sample 0]
        if {$t > $start && $t < $stop} {lappend cut $sample}
    }
    lappend cut [list $stop [level_at $samples $stop]]
    return $cut
}

proc ::ditlok::meas::ripple {samples} {
    check_samples $samples
    set low  [lindex $samples 0 1]
    set high $low
    foreach sample $samples {
        set v [lindex $sample 1]
        if {$v < $low}  {set low $v}
        if {$v > $high} {set high $v}
    }
    return [expr {$high - $low}]
}

# Time-weighted mean, because the simulator's steps are uneven.
proc ::ditlok::meas::mean_level {samples} {
    check_samples $samples
    set area 0.0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set area [expr {$area + ($tb - $ta) * ($va + $vb) / 2.0}]
    }
    set span [expr {[lindex $samples end 0] - [lindex $samples 0 0]}]
    if {$span <= 0} {
        error "ditlok_meas: control-voltage samples span no time"
    }
    return [expr {$area / $span}]
}

# ---- Pump ------------------------------------------------------------------------

# Worst up-to-down mismatch in percent of their mean over the output range.
# Rows are "vout iup vout idn" as ngspice's wrdata writes them.
proc ::ditlok::meas::mismatch {rows {low 0.45} {high 1.15}} {
    set worst ""
    set used 0
    foreach row $rows {
        lassign $row vout up vout_again down
        if {$vout < $low - 1e-6 || $vout > $high + 1e-6} continue
        if {$up <= 0 || $down <= 0} {
            error "ditlok_meas: pump current not positive at $vout V"
        }
        set value [expr {200.0 * abs($up - $down) / ($up + $down)}]
        if {$worst eq "" || $value > $worst} {set worst $value}
        incr used
    }
    if {$used < 10} {
        error "ditlok_meas: only $used sweep points between $low and $high V"
    }
    return $worst
}

# Mean of the up and down currents at one output voltage of the sweep.
proc ::ditlok::meas::pump_current {rows vout} {
    foreach row $rows {
        lassign $row v up v_again down
        if {abs($v - $vout) < 1e-6} {
            return [expr {($up + $down) / 2.0}]
        }
    }
    error "ditlok_meas: the pump sweep has no point at $vout V"
}

# ---- Bands -----------------------------------------------------------------------

# Records are "band CODE VCTRL FREQ". Returns a dict code -> {vctrl freq ...}.
# The bench prints 0 Hz for a point without a whole clock period, so a
# frequency that is not positive fails, and so does a second record of one
# point.
proc ::ditlok::meas::band_table {lines} {
    set table [dict create]
    foreach line $lines {
        if {[lindex $line 0] ne "band"} continue
        if {[llength $line] != 4} {
            error "ditlok_meas: band record is not 'band code vctrl freq': $line"
        }
        lassign $line tag code vctrl freq
        if {![string is integer -strict $code]} {
            error "ditlok_meas: band code '$code' is not an integer"
        }
        set code  [expr {int($code)}]
        set vctrl [number $vctrl "band record"]
        set freq  [number $freq "band record"]
        if {$freq <= 0} {
            error "ditlok_meas: band $code has no whole clock period at $vctrl V"
        }
        if {[dict exists $table $code]} {
            foreach {v f} [dict get $table $code] {
                if {abs($v - $vctrl) < 1e-6} {
                    error "ditlok_meas: band $code has two records at $vctrl V"
                }
            }
        }
        dict lappend table $code $vctrl $freq
    }
    if {[dict size $table] == 0} {
        error "ditlok_meas: no band records"
    }
    return $table
}

# A band's records in order of control voltage, as a flat list of voltage and
# frequency. The frequency must rise with the voltage, so two voltages that
# are swapped in the record fail here.
proc ::ditlok::meas::band_points {table code} {
    if {![dict exists $table $code]} {
        error "ditlok_meas: band $code has no record"
    }
    set points [lsort -real -index 0 -stride 2 [dict get $table $code]]
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$f1 <= $f0} {
            error "ditlok_meas: band $code does not rise from $v0 V to $v1 V"
        }
    }
    return $points
}

# Control voltages of the sweep, which every band must share.
proc ::ditlok::meas::band_levels {table} {
    set codes [lsort -integer [dict keys $table]]
    set first [lindex $codes 0]
    set levels {}
    foreach {v f} [band_points $table $first] {lappend levels $v}
    foreach code [lrange $codes 1 end] {
        set own {}
        foreach {v f} [band_points $table $code] {lappend own $v}
        if {[llength $own] != [llength $levels]} {
            error "ditlok_meas: band $code has records at [llength $own] levels,\
                   band $first at [llength $levels]"
        }
        foreach v $own reference $levels {
            if {abs($v - $reference) > 1e-6} {
                error "ditlok_meas: band $code has a record at $v V where band $first has $reference V"
            }
        }
    }
    return $levels
}

# Checks that the table holds the whole sweep: codes 0 to codes - 1, each at
# the same levels, at least min_levels of them, from low to high V. Returns
# the levels.
proc ::ditlok::meas::band_sweep {table {codes 16} {low 0.45} {high 1.15} {min_levels 8}} {
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            error "ditlok_meas: band $code has no record"
        }
    }
    if {[dict size $table] != $codes} {
        error "ditlok_meas: records of [dict size $table] bands, not $codes"
    }
    set levels [band_levels $table]
    if {[llength $levels] < $min_levels} {
        error "ditlok_meas: only [llength $levels] control voltages, not $min_levels"
    }
    if {[lindex $levels 0] > $low + 1e-6 || [lindex $levels end] < $high - 1e-6} {
        error "ditlok_meas: the sweep spans [lindex $levels 0] to [lindex $levels end] V,\
               not $low to $high V"
    }
    return $levels
}

# Frequency of one band at a control voltage, interpolated between the
# records on either side.
proc ::ditlok::meas::band_at {table code vctrl} {
    set points [band_points $table $code]
    foreach {v f} $points {
        if {abs($v - $vctrl) < 1e-6} {return $f}
    }
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$v0 < $vctrl && $vctrl < $v1} {
            return [expr {$f0 + ($f1 - $f0) * ($vctrl - $v0) / ($v1 - $v0)}]
        }
    }
    error "ditlok_meas: band $code has no record at or around $vctrl V"
}

# Control voltage at which one band runs at a frequency, interpolated, or ""
# when the band's records do not reach it.
proc ::ditlok::meas::band_voltage {table code freq} {
    set points [band_points $table $code]
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$f0 <= $freq && $freq <= $f1} {
            return [expr {$v0 + ($v1 - $v0) * ($freq - $f0) / ($f1 - $f0)}]
        }
    }
    return ""
}

# Slopes of one band between neighbouring records, as a flat list of the
# segment's lower voltage, upper voltage and gain in Hz per volt.
proc ::ditlok::meas::band_segments {table code} {
    set points [band_points $table $code]
    if {[llength $points] < 4} {
        error "ditlok_meas: band $code needs records at two control voltages"
    }
    set segments {}
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        lappend segments $v0 $v1 [expr {($f1 - $f0) / ($v1 - $v0)}]
    }
    return $segments
}

# Local VCO gain of one band at a control voltage. Each segment's slope is
# placed at its middle, the gain is interpolated between the middles and
# held beyond the outer ones.
proc ::ditlok::meas::band_slope {table code vctrl} {
    set segments [band_segments $table $code]
    if {$vctrl < [lindex $segments 0] - 1e-6 || $vctrl > [lindex $segments end-1] + 1e-6} {
        error "ditlok_meas: band $code has no record at or around $vctrl V"
    }
    set middles {}
    foreach {v0 v1 gain} $segments {
        lappend middles [expr {($v0 + $v1) / 2.0}] $gain
    }
    if {$vctrl <= [lindex $middles 0]} {return [lindex $middles 1]}
    if {$vctrl >= [lindex $middles end-1]} {return [lindex $middles end]}
    foreach {m0 g0} [lrange $middles 0 end-2] {m1 g1} [lrange $middles 2 end] {
        if {$m0 <= $vctrl && $vctrl <= $m1} {
            return [expr {$g0 + ($g1 - $g0) * ($vctrl - $m0) / ($m1 - $m0)}]
        }
    }
}

# Local VCO gains in hertz per volt, one for each pair of neighbouring
# control voltages of every band.
proc ::ditlok::meas::band_gains {table} {
    set gains {}
    foreach code [lsort -integer [dict keys $table]] {
        foreach {v0 v1 gain} [band_segments $table $code] {
            lappend gains $gain
        }
    }
    return $gains
}

# Least gain of one band over the segments that meet low to high V. Where
# the range runs past the records, the outer segments stand for it.
proc ::ditlok::meas::band_least_gain {table code low high} {
    set segments [band_segments $table $code]
    if {$low >= $high || $high <= [lindex $segments 0] || $low >= [lindex $segments end-1]} {
        error "ditlok_meas: band $code has no records between $low and $high V"
    }
    set least ""
    foreach {v0 v1 gain} $segments {
        if {$v1 <= $low || $v0 >= $high} continue
        if {$least eq "" || $gain < $least} {set least $gain}
    }
    return $least
}

# The code whose frequency at a control voltage lies nearest the target, the
# lower code on a tie.
proc ::ditlok::meas::lock_band {table {vctrl 0.8} {target 64e6}} {
    set best ""
    set error ""
    foreach code [lsort -integer [dict keys $table]] {
        set gap [expr {abs([band_at $table $code $vctrl] - $target)}]
        if {$error eq "" || $gap < $error} {
            set error $gap
            set best $code
        }
    }
    return $best
}

# Lock band and the control voltage at which it runs at the target, which
# the band's records must reach.
proc ::ditlok::meas::lock_point {table {vctrl 0.8} {target 64e6}} {
    set code [lock_band $table $vctrl $target]
    set voltage [band_voltage $table $code $target]
    if {$voltage eq ""} {
        error "ditlok_meas: the lock band $code does not reach [expr {$target / 1e6}] MHz in the sweep"
    }
    return [list $code $voltage]
}

# Least overlap of adjacent bands in counts of the search, whose count is
# one edge in four reference cycles of 125 ns (2 MHz), over the locked window
# from low to high V: each band's top against the next band's bottom.
proc ::ditlok::meas::overlap_counts {table low high {count_hz 2e6}} {
    set codes [lsort -integer [dict keys $table]]
    set least ""
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next != $code + 1} {
            error "ditlok_meas: band [expr {$code + 1}] has no record"
        }
        set top    [band_at $table $code $high]
        set bottom [band_at $table $next $low]
        set overlap [expr {($top - $bottom) / $count_hz}]
        if {$least eq "" || $overlap < $least} {set least $overlap}
    }
    if {$least eq ""} {
        error "ditlok_meas: overlap needs at least two bands"
    }
    return $least
}

# Frequency steps between neighbouring bands at one control voltage.
proc ::ditlok::meas::band_steps {table vctrl} {
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        error "ditlok_meas: a band step needs at least two bands"
    }
    set steps {}
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        lappend steps [expr {[band_at $table $next $vctrl] - [band_at $table $code $vctrl]}]
    }
    return $steps
}

# Largest frequency step between neighbouring bands at one control voltage.
proc ::ditlok::meas::band_step {table vctrl} {
    return [lindex [lsort -real [band_steps $table $vctrl]] end]
}

# ---- Loop ----------------------------------------------------------------------

# Filter impedance rows "freq re im" in ohms, checked and in frequency order.
# The filter is a capacitor at both ends of the table.
proc ::ditlok::meas::impedance_table {rows} {
    if {[llength $rows] < 10} {
        error "ditlok_meas: too few filter impedance points"
    }
    set row_number 0
    foreach row $rows {
        incr row_number
        if {[llength $row] != 3} {
            error "ditlok_meas: filter impedance row $row_number is not 'freq re im': $row"
        }
        foreach field $row {
            number $field "filter impedance row $row_number"
        }
        if {[lindex $row 0] <= 0} {
            error "ditlok_meas: filter impedance row $row_number has no positive frequency"
        }
    }
    set rows [lsort -real -index 0 $rows]
    if {[lindex $rows 0 2] >= 0 || [lindex $rows end 2] >= 0} {
        error "ditlok_meas: filter impedance is not capacitive at the ends"
    }
    return $rows
}

# Peak phase lead of the filter in degrees: the most that the phase of Z
# rises above -90 degrees. C1 and C2 set it, and no band's phase margin can
# exceed it. A peak at either end of the table is not a peak.
proc ::ditlok::meas::filter_lead {rows} {
    set rows [impedance_table $rows]
    set pi 3.141592653589793
    set peak ""
    set index 0
    foreach row $rows {
        lassign $row f re im
        set lead [expr {atan2($im, $re) * 180 / $pi + 90}]
        if {$peak eq "" || $lead > [lindex $peak 0]} {
            set peak [list $lead $index]
        }
        incr index
    }
    lassign $peak lead index
    if {$index == 0 || $index == [llength $rows] - 1} {
        error "ditlok_meas: the filter's phase lead peaks at an end of the table"
    }

    # Parabola through the peak row and its neighbours, in log frequency
    set points {}
    foreach row [lrange $rows [expr {$index - 1}] [expr {$index + 1}]] {
        lassign $row f re im
        lappend points [expr {log($f)}] [expr {atan2($im, $re) * 180 / $pi + 90}]
    }
    lassign $points x0 y0 x1 y1 x2 y2
    set slope_low  [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope_high [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature  [expr {($slope_high - $slope_low) / ($x2 - $x0)}]
    if {$curvature >= 0} {
        return $lead
    }
    set x [expr {($x0 + $x1) / 2.0 - $slope_low / (2 * $curvature)}]
    return [expr {$y1 + $slope_low * ($x - $x0) + $curvature * ($x - $x0) * ($x - $x1) - $slope_low * ($x1 - $x0)}]
}

# Filter values from its impedance. C1 + C2 comes from the lowest frequency
# and C2 from the highest. R1 comes from the real part near 10 kHz, well above
# the corner of any bench bias resistor and well below the filter's pole.
# Rows are "freq re im" in ohms.
proc ::ditlok::meas::filter_values {rows {fit_hz 1e4}} {
    set rows [impedance_table $rows]
    lassign [lindex $rows 0]   f_low  re_low  im_low
    lassign [lindex $rows end] f_high re_high im_high
    set fit [lindex $rows 0]
    foreach row $rows {
        if {abs(log([lindex $row 0] / $fit_hz)) < abs(log([lindex $fit 0] / $fit_hz))} {
            set fit $row
        }
    }
    set pi 3.141592653589793
    set total [expr {-1.0 / (2 * $pi * $f_low * $im_low)}]
    set c2    [expr {-1.0 / (2 * $pi * $f_high * $im_high)}]
    set c1    [expr {$total - $c2}]
    if {$c1 <= 0} {
        error "ditlok_meas: filter impedance gives no C1"
    }
    set r1 [expr {[lindex $fit 1] * ($total / $c1) ** 2}]
    return [dict create r1 $r1 c1 $c1 c2 $c2]
}

# Linearized phase margin in degrees for one band, from the simulated filter
# impedance: G = Ip Kvco Z / (j w N).
proc ::ditlok::meas::phase_margin {rows ip kvco {divide 8}} {
    if {$ip <= 0 || $kvco <= 0} {
        error "ditlok_meas: pump current and VCO gain must be positive"
    }
    set pi 3.141592653589793
    set previous ""
    foreach row [lsort -real -index 0 $rows] {
        lassign $row f re im
        set w [expr {2 * $pi * $f}]
        set gain [expr {$ip * $kvco * hypot($re, $im) / ($w * $divide)}]
        set phase [expr {atan2($im, $re) * 180 / $pi - 90}]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $gain < 1.0} {
            lassign $previous f0 g0 p0
            set fraction [expr {log($g0) / (log($g0) - log($gain))}]
            set crossing [expr {$p0 + $fraction * ($phase - $p0)}]
            return [expr {180.0 + $crossing}]
        }
        set previous [list $f $gain $phase]
    }
    error "ditlok_meas: loop gain does not cross unity in the impedance table"
}

# Room left in the control window after the search residual, in volts:
# (0.35 V - Ip R1) - max(step, one count) / Kvco_min.
proc ::ditlok::meas::window_margin {ipr1 step kvco_min {count_hz 2e6} {half_window 0.35}} {
    if {$kvco_min <= 0} {
        error "ditlok_meas: VCO gain must be positive"
    }
    set residual [expr {max($step, $count_hz)}]
    return [expr {$half_window - $ipr1 - $residual / $kvco_min}]
}

# ---- Ring loads -------------------------------------------------------------------

# A capacitance as an extracted netlist writes it ("6.74e-15", "6.74f" or
# "0.0067p"), in fF.
proc ::ditlok::meas::capacitance {text where} {
    set scale 1e15
    if {[regexp -nocase {^(.*)([fp])$} $text -> text unit]} {
        set scale [expr {[string tolower $unit] eq "f" ? 1.0 : 1000.0}]
    }
    if {![string is double -strict $text]} {
        error "ditlok_meas: capacitance '$text' is not a number ($where)"
    }
    if {$text < 0} {
        error "ditlok_meas: negative capacitance $text ($where)"
    }
    expr {$text * $scale}
}

# Total capacitance on each of the named nodes in fF, from every capacitor
# line of an extracted netlist ("Cname node node value"). A capacitor
# between two of the nodes counts on both. Node names compare without case,
# as SPICE does.
proc ::ditlok::meas::node_loads {lines nodes} {
    set loads [dict create]
    foreach node $nodes {dict set loads [string toupper $node] 0.0}
    set seen [dict create]
    foreach line $lines {
        if {![regexp -nocase {^c} $line]} continue
        set line [lindex [split $line $] 0]
        if {[llength $line] != 4} {
            error "ditlok_meas: capacitor line is not 'Cname a b value': $line"
        }
        lassign $line name a b value
        set value [capacitance $value $name]
        foreach node [lsort -unique [list [string toupper $a] [string toupper $b]]] {
            if {[dict exists $loads $node]} {
                dict set loads $node [expr {[dict get $loads $node] + $value}]
                dict set seen $node 1
            }
        }
    }
    foreach node [dict keys $loads] {
        if {![dict exists $seen $node]} {
            error "ditlok_meas: node $node has no capacitor in the netlist"
        }
    }
    return $loads
}

# Largest minus smallest load over the mean, in percent
proc ::ditlok::meas::load_spread {loads} {
    set values [dict values $loads]
    if {[llength $values] < 2} {
        error "ditlok_meas: a spread needs two loads or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        error "ditlok_meas: loads with no capacitance"
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}
}

# ---- Command-line use ---------------------------------------------------------

# Runs a bench script's body in the run folder given as an argument or by
# SIGNOFF_DIR, and exits non-zero with the reason when anything fails.
proc ::ditlok::meas::run_script {name arguments body} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: give the run folder or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {uplevel 1 [list apply [list folder $body] $folder]} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# ---- Follow-up decks ------------------------------------------------------------

# Lines of a run's deck that sign-off wrote in front of the bench's own: the
# title, the corner's models and parameters, and the cells.
proc ::ditlok::meas::signoff_header {lines} {
    set header {}
    foreach line $lines {
        lappend header $line
        if {[regexp {^\.include\s+cells\.spice\s*$} $line]} {
            return $header
        }
    }
    error "ditlok_meas: the run's deck has no '.include cells.spice' line"
}

# The first line of an ngspice log that reports a failure, or "". A failed
# measure of a name in may_fail is expected (an edge search that runs past
# the last edge) and passes.
proc ::ditlok::meas::ngspice_failure {lines {may_fail {}}} {
    foreach line $lines {
        if {([regexp -nocase {^\s*error: measure\s+(\S+)\s} $line -> measure]
                || [regexp -nocase {^\s*meas\s+\S+\s+(\S+)\s.*failed!\s*$} $line -> measure])
                && $measure in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|failed!|singular matrix|timestep too small} $line]} {
            return $line
        }
    }
    return ""
}

# Runs a deck of the project in a lock run's folder, behind that run's own
# header, with the given parameters, and returns its log lines.
proc ::ditlok::meas::follow_up {folder deck parameters} {
    set header [signoff_header [read_lines [file join $folder run.sp]]]
    set body [lrange [read_lines $deck] 1 end]
    set name [file rootname [file tail $deck]]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [join $header \n]
    foreach {parameter value} $parameters {
        puts $handle ".param $parameter = $value"
    }
    puts $handle [join $body \n]
    close $handle

    return [run_ngspice $folder $name]
}

# Runs NAME.sp in a folder into NAME.log, and returns the log's lines. A
# failure that ngspice reports or its exit status fails the call.
proc ::ditlok::meas::run_ngspice {folder name} {
    set log [file join $folder $name.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp'" > $log 2>@1} message]
    set lines [read_lines $log]
    set failure [ngspice_failure $lines]
    if {$failure ne ""} {
        error "ditlok_meas: ngspice reports for $name: $failure"
    }
    if {$status} {
        error "ditlok_meas: ngspice failed on $name: $message"
    }
    return $lines
}

# ---- Command benches ------------------------------------------------------------

# Writes a bench deck of the project into a command bench's folder, behind
# the corner's header and cells. A project-relative .include is written out
# in place and $ROOT becomes the project's folder, as sign-off does for its
# own deck benches. Each given parameter replaces the deck's .param line of
# that name, which must exist.
proc ::ditlok::meas::bench_deck {root folder name header netlist {parameters {}}} {
    set source [read_lines [file join $root benches $name.sp]]
    set body {}
    foreach line [lrange $source 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]
                && [file pathtype $included] eq "relative"} {
            set body [concat $body [read_lines [file join $root $included]]]
        } else {
            lappend body $line
        }
    }
    foreach {parameter value} $parameters {
        set found 0
        set index 0
        foreach line $body {
            if {[regexp "^\\.param\\s+$parameter\\s*=" $line]} {
                lset body $index ".param $parameter = $value"
                set found 1
            }
            incr index
        }
        if {!$found} {
            error "ditlok_meas: $name.sp has no .param $parameter"
        }
    }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [lindex $source 0]
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle [string map [list {$ROOT} $root] [join $body \n]]
    close $handle
    return $path
}

# A command bench's run folder, ready for ngspice, after checking that
# sign-off set the folder, the corner's header and the cells.
proc ::ditlok::meas::command_bench_folder {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    write_spiceinit $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

# ngspice start-up file of a command bench's folder: one thread, as in
# sign-off's own runs.
proc ::ditlok::meas::write_spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set ngbehavior=hsa"
    close $handle
}

# Starts NAME.sp in a folder and returns the channel that finish_ngspice
# waits on, so several decks can run side by side.
proc ::ditlok::meas::start_ngspice {folder name} {
    return [open |[list sh -c "cd '$folder' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"] r]
}

proc ::ditlok::meas::finish_ngspice {channel folder name {may_fail {}}} {
    set status [catch {close $channel} message]
    set lines [read_lines [file join $folder $name.log]]
    set failure [ngspice_failure $lines $may_fail]
    if {$failure ne ""} {
        error "ditlok_meas: ngspice reports for $name: $failure"
    }
    if {$status} {
        error "ditlok_meas: ngspice failed on $name: $message"
    }
    return $lines
}

# Value of a "name = number" line of a log.
proc ::ditlok::meas::logged {lines name} {
    foreach line $lines {
        if {[regexp "^$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            return [number $value "log line $name"]
        }
    }
    error "ditlok_meas: the log has no '$name'"
}
