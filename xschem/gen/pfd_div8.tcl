#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pfd_div8.tcl -- phase detector and divide-by-8 schematics
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here schgen.tcl]
namespace path ::ditlok::schgen

# These sheets keep an older layout than the pump: a one-line version
# header, separate port and label counts, and labels on every device pin.
set version "v {xschem version=3.4.5 file_version=1.2}"
set rule    [string repeat - 63]
set note    "* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file"

# ---- Sheets -------------------------------------------------------------------

proc sheet {file description} {
    global rule note
    begin_sheet [file rootname $file] $::folder
    text "$rule\n$file -- $description\n$rule\n$note" -40 -260 0.35
}

proc finish_sheet {} {
    global version
    set sheet $::ditlok::schgen::sheet
    set head  [join [list $version "G {}" "K {}" "V {}" "S {}" "E {}"] \n]
    set body  [join [dict get $sheet items] \n]
    set path  [file join [dict get $sheet folder] [dict get $sheet name].sch]
    write_file $path "$head\n$body\n"
}

# port column, all but inputs mirrored
proc ports {y pairs} {
    foreach {kind net} $pairs {
        dict incr ::ditlok::schgen::sheet ports
        set count [dict get $::ditlok::schgen::sheet ports]
        set flip  [expr {$kind eq "ipin" ? 0 : 1}]
        add_item "C {devices/$kind.sym} -300 $y 0 $flip {name=p$count lab=$net}"
        incr y 30
    }
}

proc pin_label {net x y right} {
    set count [next_count]
    set flip  [expr {$right ? 1 : 0}]
    add_item "C {devices/lab_pin.sym} [number $x] [number $y] 0 $flip\
        {name=l$count lab=$net}"
}

# Every pin of the symbol gets a label, so a missing net is an error.
proc labels {reference x y nets side} {
    set folder [dict get $::ditlok::schgen::sheet folder]
    foreach {pin pin_x pin_y} [symbol_pins $reference $folder] {
        switch $side {
            gate    {set right [expr {$pin ne "G"}]}
            outward {set right [expr {$pin_x > 0}]}
            default {set right 1}
        }
        pin_label [dict get $nets $pin] [expr {$x + $pin_x}] [expr {$y + $pin_y}] $right
    }
}

# ---- Devices ------------------------------------------------------------------

proc transistor {model name x y width length drain gate source body reason} {
    set attributes [join [list \
        name=$name \
        L=$length \
        W=$width \
        "nf=1 mult=1" \
        $::ditlok::schgen::fet_junctions \
        model=$model \
        spiceprefix=X] \n]
    set reference sky130_fd_pr/$model.sym
    add_item "C {$reference} [number $x] [number $y] 0 0 {$attributes}"
    labels $reference $x $y [dict create D $drain G $gate S $source B $body] gate
    text $reason [expr {$x - 60}] [expr {$y + 50}] 0.15
}

proc wire_capacitor {name x y value net ground reason} {
    set attributes [::ditlok::schgen::capacitor_attributes $name $value]
    add_item "C {devices/capa.sym} [number $x] [number $y] 0 0 {$attributes}"
    labels devices/capa.sym $x $y [dict create p $net m $ground] right
    text $reason [expr {$x - 40}] [expr {$y + 50}] 0.15
}

# The reason sits below the box, lower for cells with many pins.
proc block {cell name x y nets reason} {
    add_item "C {$cell.sym} [number $x] [number $y] 0 0 {name=$name}"
    labels $cell.sym $x $y $nets outward
    set drop [expr {20 + 20 * max([dict size $nets] / 2, 2)}]
    text $reason [expr {$x - 60}] [expr {$y + $drop}] 0.15
}

# ---- Device grid --------------------------------------------------------------

# Devices fill a grid row by row and are named M1, M2, ... in that order;
# skipped slots take no number.
proc grid {columns {top 0}} {
    global layout
    set layout [dict create columns $columns top $top slot 0 count 0]
}

proc device {model width length drain gate source reason} {
    global layout
    set columns [dict get $layout columns]
    set slot    [dict get $layout slot]
    set x       [expr {($slot % $columns) * 260}]
    set y       [expr {[dict get $layout top] + ($slot / $columns) * 240}]
    dict incr layout slot
    dict incr layout count
    set body    [expr {[string match nfet* $model] ? "VSS" : "VDD"}]
    transistor $model M[dict get $layout count] $x $y $width $length \
        $drain $gate $source $body $reason
}

proc skip_row {} {
    global layout
    set columns [dict get $layout columns]
    set slot    [dict get $layout slot]
    dict set layout slot [expr {(($slot + $columns - 1) / $columns) * $columns}]
}

proc inverter {input output nfet_width pfet_width reason {pfet_length 0.15}} {
    device pfet_01v8 $pfet_width $pfet_length $output $input VDD $reason
    device nfet_01v8 $nfet_width 0.15         $output $input VSS $reason
}

# pull-ups in parallel, pull-downs stacked through STACK_1, STACK_2, ...
proc nand {inputs output width stack reason} {
    foreach input $inputs {
        device pfet_01v8 $width 0.15 $output $input VDD $reason
    }
    set nodes [list $output]
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        lappend nodes ${stack}_$i
    }
    lappend nodes VSS
    set i 0
    foreach input $inputs {
        device nfet_01v8 $width 0.15 [lindex $nodes $i] $input [lindex $nodes $i+1] $reason
        incr i
    }
}

# ---- Symbols ------------------------------------------------------------------

# Outputs go on the right, inputs and supplies on the left.
proc box_symbol {file description pins} {
    global version rule
    set left  {}
    set right {}
    foreach {name direction} $pins {
        if {$direction eq "out"} {
            lappend right $name
        } else {
            lappend left $name
        }
    }
    set half [expr {(20 * max([llength $left], [llength $right]) + 20) / 2}]

    # header, frame and name fields
    set lines [list $version "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "T {$rule\n$file -- $description\n$rule} -60 [expr {-$half - 60}] 0 0 0.1 0.1 {}"
    lappend lines "L 4 -60 -$half 60 -$half {}"
    lappend lines "L 4 -60 $half 60 $half {}"
    lappend lines "L 4 -60 -$half -60 $half {}"
    lappend lines "L 4 60 -$half 60 $half {}"
    lappend lines "T {@symname} -55 [expr {-$half - 25}] 0 0 0.2 0.2 {}"
    lappend lines "T {@name} -55 [expr {$half + 5}] 0 0 0.2 0.2 {}"

    # pins in port order
    foreach {name direction} $pins {
        if {$direction eq "out"} {
            set y [expr {20 * [lsearch $right $name] + 20 - $half}]
            lappend lines "B 5 77.5 [number [expr {$y - 2.5}]] 82.5\
                [number [expr {$y + 2.5}]] {name=$name dir=out}"
            lappend lines "L 4 60 $y 80 $y {}"
            lappend lines "T {$name} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        } else {
            set y [expr {20 * [lsearch $left $name] + 20 - $half}]
            lappend lines "B 5 -82.5 [number [expr {$y - 2.5}]] -77.5\
                [number [expr {$y + 2.5}]] {name=$name dir=$direction}"
            lappend lines "L 4 -80 $y -60 $y {}"
            lappend lines "T {$name} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        }
    }
    write_file [file join $::folder $file] "[join $lines \n]\n"
}

# ---- PFD flip-flop ------------------------------------------------------------

proc pfd_flip_flop {} {
    set title "PFD flip-flop, D tied high"
    box_symbol ditlok_pfd_dff.sym $title {
        CLK   in     CLRB  in     Q     out    VDD   inout  VSS   inout
    }

    sheet ditlok_pfd_dff.sch $title
    ports -140 {
        ipin  CLK    ipin  CLRB   opin  Q      iopin VDD    iopin VSS
    }
    text "Six-NAND edge-triggered flip-flop with D tied high.\nCLRB low holds Q low,\
        and Q only rises on a CLK rising edge." 100 -200 0.3

    set light "minimum size, light internal load"
    grid 5
    nand {N4 N2}          N1  0.42 N1S  $light
    nand {N1 CLRB CLK}    N2  0.42 N2S  $light
    skip_row
    nand {N2 CLK N4}      N3  0.42 N3S  $light
    nand {N3 CLRB}        N4  0.42 N4S  $light
    skip_row
    nand {N2 QB}          Q   0.42 QS   "minimum size, Q drives three gates"
    nand {Q N3 CLRB}      QB  0.42 QBS  $light
    finish_sheet
}

# ---- PFD output driver --------------------------------------------------------

proc pfd_driver {} {
    set title "complementary pump switch driver"
    box_symbol ditlok_pfd_out.sym $title {
        IN    in     OUT   out    OUTB  out    VDD   inout  VSS   inout
    }

    sheet ditlok_pfd_out.sch $title
    ports -140 {
        ipin  IN     opin  OUT    opin  OUTB   iopin VDD    iopin VSS
    }
    text "The always-on transmission gate matches the first inverter,\nso OUT and OUTB\
        cross within a few ps of each other." 100 -200 0.3

    grid 4
    inverter IN    INB   0.42 0.84 "minimum, drives one inverter"
    inverter INB   OUT   1    2    "drives 10 to 20 fF of switch gate"
    device nfet_01v8 0.42 0.15 MID VDD IN "matches first inverter delay"
    device pfet_01v8 1.26 0.15 MID VSS IN "wide: sets OUT-to-OUTB skew near 0 at tt"
    inverter MID   OUTB  1    2    "same as OUT driver"
    finish_sheet
}

# ---- PFD top ------------------------------------------------------------------

proc pfd {} {
    sheet ditlok_pfd.sch "tri-state phase-frequency detector"
    ports -200 {
        ipin  REF    ipin  FB     ipin  RSTB   opin  UP     opin  UPB
        opin  DN     opin  DNB    iopin VDD    iopin VSS
    }
    text "Reset path: NAND of both Q, four inverters of delay, then gated with RSTB.\nThe\
        loop sets the least UP and DN pulse, about 0.55 ns at tt." 100 -200 0.3

    # flip-flops and drivers
    block ditlok_pfd_dff x1   0 0 {CLK REF CLRB CLRB Q QU VDD VDD VSS VSS} "REF flip-flop"
    block ditlok_pfd_dff x2 300 0 {CLK FB  CLRB CLRB Q QD VDD VDD VSS VSS} "FB flip-flop"
    block ditlok_pfd_out x3 600 0 {IN QU OUT UP OUTB UPB VDD VDD VSS VSS}  "UP driver"
    block ditlok_pfd_out x4 900 0 {IN QD OUT DN OUTB DNB VDD VDD VSS VSS}  "DN driver"

    # reset path
    set delay "reset delay stage, 2:1 for even edges"
    grid 6 240
    nand {QU QD}          BOTHB  0.42 BOTHS  "minimum size"
    skip_row
    inverter BOTHB DLY1  0.42 0.84 $delay
    inverter DLY1  DLY2  0.42 0.84 $delay
    inverter DLY2  DLY3  0.42 0.84 $delay
    inverter DLY3  DLY4  0.42 0.84 $delay
    skip_row
    nand {DLY4 RSTB}      CLR    0.42 CLRS   "minimum size"
    inverter CLR   CLRB  0.84 1.68 "drives six flip-flop inputs"

    # wire loads
    wire_capacitor CW1   0 1540 5f UP  VSS "wire load estimate"
    wire_capacitor CW2 200 1540 5f UPB VSS "wire load estimate"
    wire_capacitor CW3 400 1540 5f DN  VSS "wire load estimate"
    wire_capacitor CW4 600 1540 5f DNB VSS "wire load estimate"
    finish_sheet
}

# ---- Divider stage that resets high -------------------------------------------

proc stage_set {} {
    global cool_pfet
    set title "TSPC flip-flop, inverting, resets high"
    box_symbol ditlok_div8_tspc_set.sym $title {
        CLK   in     D     in     RSTB  in     Y     out    VDD   inout  VSS   inout
    }

    sheet ditlok_div8_tspc_set.sch $title
    ports -200 {
        ipin  CLK    ipin  D      ipin  RSTB   opin  Y      iopin VDD    iopin VSS
    }
    text "Y takes NOT D on the rising CLK edge.\nRSTB low holds A and Y high and opens\
        the stage 1 pull-down,\nso every state node is driven while in reset." 100 -220 0.3

    set discharge "fast B discharge for hold margin"
    set drive     "drives next stage and feedback"
    grid 4
    device pfet_01v8 0.84 0.25 S1P  D     VDD  $cool_pfet
    device pfet_01v8 0.84 0.25 A    CLK   S1P  $cool_pfet
    device nfet_01v8 0.84 0.15 A    D     S1N  "doubled for the series reset device"
    device nfet_01v8 0.84 0.15 S1N  RSTB  VSS  "RSTB releases A directly: short phase window"
    device pfet_01v8 0.84 0.25 B    CLK   VDD  $cool_pfet
    device nfet_01v8 0.84 0.15 B    A     S2N  $discharge
    device nfet_01v8 0.84 0.15 S2N  CLK   VSS  $discharge
    skip_row
    device pfet_01v8 0.84 0.25 Y    B     VDD  $cool_pfet
    device nfet_01v8 0.84 0.15 Y    CLK   S3N  $drive
    device nfet_01v8 0.84 0.15 S3N  B     VSS  $drive
    skip_row
    device pfet_01v8 0.42 0.25 A    RSTB  VDD  "reset hold only; $cool_pfet"
    device pfet_01v8 0.42 0.25 Y    RSTB  VDD  "reset hold only; $cool_pfet"
    finish_sheet
}

# ---- Divider stage that resets low --------------------------------------------

proc stage_clear {} {
    global cool_pfet
    set title "TSPC flip-flop, inverting, resets low"
    box_symbol ditlok_div8_tspc_clr.sym $title {
        CLK   in     D     in     RST   in     RSTB  in     Y     out    VDD   inout
        VSS   inout
    }

    sheet ditlok_div8_tspc_clr.sch $title
    ports -200 {
        ipin  CLK    ipin  D      ipin  RST    ipin  RSTB   opin  Y      iopin VDD
        iopin VSS
    }
    text "Y takes NOT D on the rising CLK edge.\nIn reset D is high, so A is driven low\
        by stage 1.\nRSTB low holds B high and RST holds Y low." 100 -220 0.3

    set discharge "fast B discharge for hold margin"
    grid 4
    device pfet_01v8 0.84 0.25 S1P  D     VDD  $cool_pfet
    device pfet_01v8 0.84 0.25 A    CLK   S1P  $cool_pfet
    device nfet_01v8 0.42 0.15 A    D     VSS  "single device, minimum"
    skip_row
    device pfet_01v8 0.84 0.25 B    CLK   VDD  $cool_pfet
    device nfet_01v8 0.84 0.15 B    A     S2N  $discharge
    device nfet_01v8 0.84 0.15 S2N  CLK   VSS  $discharge
    skip_row
    device pfet_01v8 0.84 0.25 Y    B     VDD  $cool_pfet
    device nfet_01v8 0.84 0.15 Y    CLK   S3N  "drives next stage"
    device nfet_01v8 0.84 0.15 S3N  B     VSS  "drives next stage"
    skip_row
    device pfet_01v8 0.42 0.25 B    RSTB  VDD  "reset hold only; $cool_pfet"
    device nfet_01v8 0.42 0.15 Y    RST   VSS  "reset hold only, minimum"
    finish_sheet
}

# ---- Divider top --------------------------------------------------------------

proc divider {} {
    sheet ditlok_div8.sch "TSPC divide-by-8"
    ports -200 {
        ipin  CLK    ipin  RSTB   opin  DIV    iopin VDD    iopin VSS
    }
    text "Four-stage Johnson counter of inverting TSPC stages, all clocked by CLK.\nReset\
        holds Y0..Y3 at 1 0 1 0, so DIV (NOT Y3) is high,\nfalls on the fourth CLK edge\
        after release and rises on the eighth." 100 -240 0.3

    # Johnson stages
    block ditlok_div8_tspc_set x1   0 0 {
        CLK CLK  D D0  RSTB RSTB  Y Y0  VDD VDD  VSS VSS
    } "stage 0, resets high"
    block ditlok_div8_tspc_clr x2 300 0 {
        CLK CLK  D Y0  RST RST  RSTB RSTB  Y Y1  VDD VDD  VSS VSS
    } "stage 1, resets low"
    block ditlok_div8_tspc_set x3 600 0 {
        CLK CLK  D Y1  RSTB RSTB  Y Y2  VDD VDD  VSS VSS
    } "stage 2, resets high"
    block ditlok_div8_tspc_clr x4 900 0 {
        CLK CLK  D Y2  RST RST  RSTB RSTB  Y Y3  VDD VDD  VSS VSS
    } "stage 3, resets low"

    # reset and output inverters
    grid 6 240
    inverter RSTB  RST   0.42 0.84 "minimum, static"            0.25
    inverter Y3    D0    0.42 0.84 "minimum, loads Y3 lightly"  0.25
    inverter Y3    DIV   0.64 1.26 "drives FB and its wire"     0.25

    # wire loads
    wire_capacitor CW1   0 600 10f DIV VSS "wire load estimate, DIV to PFD"
    wire_capacitor CW2 250 600 5f  CLK VSS "wire load estimate, VCO to divider"
    finish_sheet
}

# ---- Run ----------------------------------------------------------------------

# output folder
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh pfd_div8.tcl ?OUTDIR?"
    exit 2
}
set folder    [expr {[llength $argv] ? [lindex $argv 0] : [file dirname $here]}]
set cool_pfet "L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C"

# Each top sheet reads the pins of its cell symbols back, so the cells come first.
if {[catch {
    pfd_flip_flop
    pfd_driver
    pfd
    stage_set
    stage_clear
    divider
} message]} {
    puts stderr "pfd_div8.tcl: $message"
    exit 1
}
