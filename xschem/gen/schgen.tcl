# ---------------------------------------------------------------------------
# schgen.tcl -- xschem schematic and symbol text from device lists
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide ditlok_schgen 1.0

namespace eval ::ditlok::schgen {
    namespace export begin_sheet write_sheet text port place mos resistor \
        mim_capacitor wire_load instance symbol

    variable kit_root       /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set kit_root $::env(PDK_ROOT)
    }
    variable kit_symbols    [file join $kit_root sky130A libs.tech xschem]
    variable xschem_symbols /usr/local/share/xschem/xschem_library
    variable version        "v {xschem version=3.4.5 file_version=1.2\n}"
    variable fet_junctions  [join {
        {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
        {as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
        {nrd="'0.29 / W'" nrs="'0.29 / W'"}
        {sa=0 sb=0 sd=0}
    } \n]
    variable sheet          [dict create]
}

# ---- Files and numbers --------------------------------------------------------

proc ::ditlok::schgen::write_file {path text} {
    set handle [open $path w]
    fconfigure $handle -translation lf -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# Four decimals at most, without trailing zeros, so 20.0 prints as 20.
proc ::ditlok::schgen::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# kit, xschem, then folder
proc ::ditlok::schgen::symbol_file {reference folder} {
    variable kit_symbols
    variable xschem_symbols
    set bases [list $kit_symbols $xschem_symbols $folder]
    foreach base $bases {
        set path [file join $base $reference]
        if {[file exists $path]} {
            return $path
        }
    }
    error "schgen: no symbol file $reference in [join $bases {, }]"
}

# pin box centres
proc ::ditlok::schgen::symbol_pins {reference folder} {
    set handle [open [symbol_file $reference $folder] r]
    set text [read $handle]
    close $handle

    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    return $pins
}

# ---- Sheets -------------------------------------------------------------------

# One sheet is open at a time; ports and labels share one running count.
proc ::ditlok::schgen::begin_sheet {name folder} {
    variable sheet
    set sheet [dict create name $name folder $folder items {} count 0]
}

proc ::ditlok::schgen::write_sheet {} {
    variable sheet
    variable version
    set head [join [list $version "G {}" "K {}" "V {}" "S {}" "E {}"] \n]
    set body [join [dict get $sheet items] \n]
    set path [file join [dict get $sheet folder] [dict get $sheet name].sch]
    write_file $path "$head\n$body\n"
}

proc ::ditlok::schgen::add_item {item} {
    variable sheet
    dict lappend sheet items $item
}

proc ::ditlok::schgen::next_count {} {
    variable sheet
    dict incr sheet count
    return [dict get $sheet count]
}

proc ::ditlok::schgen::text {content x y {size 0.2}} {
    add_item "T {$content} [number $x] [number $y] 0 0 $size $size {}"
}

proc ::ditlok::schgen::label {net x y right} {
    set count [next_count]
    set flip [expr {$right ? 1 : 0}]
    add_item "C {devices/lab_pin.sym} [number $x] [number $y] 0 $flip\
        {name=l$count sig_type=std_logic lab=$net}"
}

proc ::ditlok::schgen::port {kind net x y} {
    set count [next_count]
    add_item "C {devices/$kind.sym} [number $x] [number $y] 0 0 {name=p$count lab=$net}"
}

# ---- Devices ------------------------------------------------------------------

# instance with pin labels
proc ::ditlok::schgen::place {reference x y attributes nets {reason ""}} {
    variable sheet
    add_item "C {$reference} [number $x] [number $y] 0 0 {$attributes}"
    foreach {pin pin_x pin_y} [symbol_pins $reference [dict get $sheet folder]] {
        if {[dict exists $nets $pin]} {
            set right [expr {$pin_x > 0}]
            label [dict get $nets $pin] [expr {$x + $pin_x}] [expr {$y + $pin_y}] $right
        }
    }
    if {$reason ne ""} {
        text $reason [expr {$x - 60}] [expr {$y + 48}] 0.16
    }
}

proc ::ditlok::schgen::mos {model name x y width length fingers drain gate source body reason} {
    variable fet_junctions
    set attributes [join [list \
        name=$name \
        L=[number $length] \
        W=[number $width] \
        "nf=$fingers mult=1" \
        $fet_junctions \
        model=$model \
        spiceprefix=X] \n]
    place sky130_fd_pr/$model.sym $x $y $attributes \
        [dict create D $drain G $gate S $source B $body] $reason
}

proc ::ditlok::schgen::resistor {model name x y length plus minus body reason} {
    set attributes [join [list \
        name=$name \
        L=[number $length] \
        model=$model \
        spiceprefix=X \
        mult=1] \n]
    place sky130_fd_pr/$model.sym $x $y $attributes \
        [dict create P $plus M $minus B $body] $reason
}

proc ::ditlok::schgen::mim_capacitor {name x y width length top bottom reason} {
    set size "W=[number $width] L=[number $length]"
    set attributes "name=$name model=cap_mim_m3_1 $size MF=1 spiceprefix=X"
    place sky130_fd_pr/cap_mim_m3_1.sym $x $y $attributes \
        [dict create c0 $top c1 $bottom] $reason
}

proc ::ditlok::schgen::capacitor_attributes {name value} {
    return [join [list \
        name=$name \
        m=1 \
        value=$value \
        footprint=1206 \
        {device="ceramic capacitor"}] \n]
}

proc ::ditlok::schgen::wire_load {name x y value net ground} {
    place devices/capa.sym $x $y [capacitor_attributes $name $value] \
        [dict create p $net m $ground] "wire load estimate"
}

proc ::ditlok::schgen::instance {cell name x y nets} {
    place $cell.sym $x $y name=$name $nets
}

# ---- Symbols ------------------------------------------------------------------

# box symbol in port order
proc ::ditlok::schgen::symbol {folder cell pins} {
    variable version
    set count [dict create left 0 right 0]
    foreach pin $pins {
        set side [lindex $pin 2]
        if {![dict exists $count $side]} {
            error "schgen: pin [lindex $pin 0] of $cell has side '$side', not left or right"
        }
        dict incr count $side
    }
    set height [expr {20 * max([dict get $count left], [dict get $count right]) + 20}]
    set right  80
    set left   -80
    set bottom [expr {$height / 2}]
    set top    [expr {-$bottom}]

    # frame and header
    set lines [list $version "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "L 4 $left $top $right $top {}"
    lappend lines "L 4 $left $bottom $right $bottom {}"
    lappend lines "L 4 $left $top $left $bottom {}"
    lappend lines "L 4 $right $top $right $bottom {}"

    # pin stubs and names
    set boxes {}
    set names {}
    set count [dict create left 0 right 0]
    foreach pin $pins {
        lassign $pin name direction side
        set edge [expr {$side eq "left" ? $left : $right}]
        set x    [expr {$edge < 0 ? $edge - 20 : $edge + 20}]
        set y    [expr {$top + 20 + 20 * [dict get $count $side]}]
        dict incr count $side
        lappend lines "L 4 $x $y $edge $y {}"
        lappend boxes "B 5 [number [expr {$x - 2.5}]] [number [expr {$y - 2.5}]]\
            [number [expr {$x + 2.5}]] [number [expr {$y + 2.5}]] {name=$name dir=$direction}"
        if {$side eq "left"} {
            lappend names "T {$name} [expr {$left + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            lappend names "T {$name} [expr {$right - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
    }
    lappend lines {*}$boxes {*}$names

    # name fields
    lappend lines "T {@symname} $left [expr {$top - 25}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} [expr {$right - 30}] [expr {$top - 25}] 0 0 0.2 0.2 {}"
    write_file [file join $folder $cell.sym] "[join $lines \n]\n"
}
