#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# records.tcl -- gathers the model's long records into tables
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]
namespace import ::ditlok::meas::*

# Rows of one corner's records.txt by kind, or the reason it is missing.
proc corner_records {runs corner} {
    set folder [file join $runs $corner spec records $corner]
    set path [file join $folder records.txt]
    if {![file readable $path]} {
        set reason "no records.txt"
        set log [file join $runs $corner.log]
        if {[file readable $log]} {
            foreach line [read_lines $log] {
                if {[string match -nocase "*fail*" $line] || [string match -nocase "*error*" $line]} {
                    set reason $line
                    break
                }
            }
        }
        return [dict create failed $reason]
    }
    set rows [dict create]
    foreach line [read_lines $path] {
        dict lappend rows [lindex $line 0] [lrange $line 1 end]
    }
    set figures [dict create]
    foreach line [read_lines [file join $folder command.log]] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set rows figures $figures
    return $rows
}

proc write_table {path title corners lines} {
    set handle [open $path w]
    puts $handle "$title"
    puts $handle ""
    puts $handle "Written by model/records.tcl from 'make records' on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    puts $handle "Model figures from block benches on the extracted core at each corner."
    puts $handle ""
    puts $handle [join $lines \n]
    close $handle
}

proc main {runs target corners} {
    file mkdir $target
    foreach corner $corners {
        set records($corner) [corner_records $runs $corner]
    }

    # Bands at VCTRL = 0.8 V, and their ends
    set header [format "%-16s" "corner, VCTRL"]
    for {set code 0} {$code < 16} {incr code} {append header [format " %6d" $code]}
    set lines [list $header]
    foreach corner $corners {
        if {[dict exists $records($corner) failed]} {
            lappend lines [format "%-16s FAILED: %s" $corner [dict get $records($corner) failed]]
            continue
        }
        set voltages {}
        foreach entry [dict get $records($corner) band] {
            lappend voltages [format %.2f [lindex $entry 1]]
        }
        foreach voltage [lsort -real -unique $voltages] {
            set row [format "%-11s %.2f" $corner $voltage]
            foreach entry [dict get $records($corner) band] {
                lassign $entry code v f
                if {abs($v - $voltage) < 1e-6} {append row [format " %6.2f" $f]}
            }
            lappend lines $row
        }
    }
    write_table [file join $target bands.txt] \
        "VCO frequency in MHz of every band code at each VCTRL level of the bands bench" $corners $lines

    # Lock range
    set lines [list [format "%-16s %-10s %-10s %-6s %s" corner "low (MHz)" "high (MHz)" band "lock (us)"]]
    foreach corner $corners {
        if {[dict exists $records($corner) failed]} {
            lappend lines [format "%-16s FAILED: %s" $corner [dict get $records($corner) failed]]
            continue
        }
        set figures [dict get $records($corner) figures]
        lappend lines [format "%-16s %-10s %-10s %-6s %s" $corner \
            [dict get $figures lock_low_mhz] [dict get $figures lock_high_mhz] \
            [dict get $figures search_band] [dict get $figures t_lock_model_us]]
    }
    lappend lines "" "The reference was swept from 2 to 14 MHz in 0.1 MHz steps with the search" \
        "and loop in action. The range is eight times the lowest and highest reference" \
        "at which the model locks within 14 us, within 0.1% of eight times the reference," \
        "and with VCTRL at lock inside the band table's span (0.45 to 1.15 V), beyond" \
        "which the model carries the table on. Band and lock time are those at 8 MHz."
    write_table [file join $target lock_range.txt] "Output lock range of the model" $corners $lines

    # Overload margin in every band
    set lines [list [format "%-16s %s" corner "margin (mV) in bands 0 to 15"]]
    foreach corner $corners {
        if {[dict exists $records($corner) failed]} {
            lappend lines [format "%-16s FAILED: %s" $corner [dict get $records($corner) failed]]
            continue
        }
        set row [format "%-16s" $corner]
        foreach entry [dict get $records($corner) overload] {
            lassign $entry code settled locked vlock margin
            if {!$settled} {
                append row "       -"
            } else {
                append row [format " %6.1f%s" $margin [expr {$locked ? " " : "*"}]]
            }
        }
        lappend lines $row
    }
    lappend lines "" "Margin is the least of (VCTRL at lock - Ip R1 - 0.45 V) and" \
        "(1.15 V - VCTRL at lock - Ip R1), with the loop forced onto each band at 8 MHz." \
        "A dash marks a band that does not lock within 14 us, and a star a lock with VCTRL" \
        "outside the band table's span (0.45 to 1.15 V), where the model carries the table on."
    write_table [file join $target overload.txt] "Overload margin of the model in every band" $corners $lines
}

if {[llength $argv] < 3} {
    puts stderr "usage: records.tcl RUNS TARGET CORNER..."
    exit 2
}
if {[catch {main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
    puts stderr "records.tcl: $message"
    exit 1
}
