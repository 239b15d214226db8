# ---------------------------------------------------------------------------
# ditlok_vco.tcl -- ring VCO with its supply regulator and V-to-I, in Magic
# ---------------------------------------------------------------------------

cellname rename (UNNAMED) ditlok_vco
units microns
snap internal

# ---- Geometry helpers -----------------------------------------------------

proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc turn {orient x y} {
    switch $orient {
        0   {list $x $y}
        90  {list $y [expr {-$x}]}
        270 {list [expr {-$y}] $x}
        v   {list $x [expr {-$y}]}
        h   {list [expr {-$x}] $y}
    }
}

# ---- Vias and wires -------------------------------------------------------
# Pads are sized for the directional enclosures of via1 to via3, so a
# stripe that runs along x (pad "h") gets its long side along x.

proc via1 {x y pad} {
    if {$pad eq "v"} {set ax 0.13; set ay 0.16} else {set ax 0.16; set ay 0.13}
    rect m1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    set ax [expr {$ax + 0.01}]
    set ay [expr {$ay + 0.01}]
    rect m2 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.17}] [expr {$x + 0.21}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stacks that end in a row get an m3 pad of the minimum area.
proc stack {x y pad} {
    via1 $x $y $pad
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc stub {x y1 y2} {rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2}
proc riser {x y1 y2} {rect m4 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2}
proc hbar {layer y x1 x2 {half 0.14}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

# Every m2 stub or m4 riser that ends on a channel track is recorded here;
# the tracks are drawn at the end from these hooks.
proc hook {chan net x kind} {lappend ::hooks($chan,$net) [list $x $kind]}

# ---- Kit devices ----------------------------------------------------------
# Styles: top and bot have one gate contact (above or below the channel), so
# the source can run straight to the guard ring on the other side. mid has
# both. rot has both, with ring metal on the sides that become top and
# bottom when the device is turned by 90 degrees.

# Guard-ring metal and outline of a loaded device, then back to the top cell
proc measure {def} {
    select clear
    select area li
    set ::ring($def) [select bbox]
    select clear
    select top cell
    set ::bbox($def) [box values]
    load ditlok_vco
}

array set gatelayer {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt}

proc mos {type w l style {nf 1}} {
    set key $type/$w/$l/$style/$nf
    if {[info exists ::defs($key)]} {return $::defs($key)}
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    switch $style {
        top {dict set params botc 0; dict set params viagb 100; dict set params viagt 100}
        bot {dict set params topc 0; dict set params viagb 100; dict set params viagt 100}
        mid {dict set params viagb 100; dict set params viagt 100}
        rot {dict set params viagl 100; dict set params viagr 100}
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type GEN {*}$params
    set def [instance list celldef GEN]
    select cell GEN
    delete

    load $def
    box values -50um -50um 50um 50um
    select area $::gatelayer($type)
    set ::gate($def) [select bbox]
    measure $def
    if {[string match p* $type]} {set ::gap($def) 0.32} else {set ::gap($def) 0.275}
    set ::style($def) $style
    set ::fingers($def) $nf
    set ::length($def) $l
    set ::defs($key) $def
}

# Snake of res_high_po_0p35 with segments of length l. Its ends are li
# stripes at the first segment's foot and at the last segment's foot (even
# count) or head (odd count), 0.83 um apart in x.
proc res {l nx} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $l
    dict set params nx $nx
    dict set params snake 1
    dict set params viagb 100
    dict set params viagt 100
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 GEN {*}$params
    set def [instance list celldef GEN]
    select cell GEN
    delete
    load $def
    box values -50um -50um 50um 50um
    measure $def
    lassign $::ring($def) rx1 ry1 rx2 ry2
    set x2 [expr {$rx1 + 0.825 + ($nx - 1) * 0.83}]
    set y2 [expr {$nx % 2 ? $ry2 - 1.73 : $ry1 + 1.73}]
    set ::ends($def) [list [expr {$rx1 + 0.825}] [expr {$ry1 + 1.73}] $x2 $y2]
    return $def
}

proc mim {w l} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 GEN {*}$params
    set def [instance list celldef GEN]
    select cell GEN
    delete
    load $def
    measure $def
    return $def
}

# World size of a cell in an orientation
proc span {def orient} {
    lassign $::bbox($def) x1 y1 x2 y2
    set sx [expr {$x2 - $x1}]
    set sy [expr {$y2 - $y1}]
    if {$orient in {90 270}} {list $sy $sx} else {list $sx $sy}
}

proc width {def {orient 0}} {lindex [span $def $orient] 0}
proc height {def {orient 0}} {lindex [span $def $orient] 1}

# Place NAME with its bounding box bottom on y and its centre on x.
proc put {name def x ybot orient} {
    lassign [span $def $orient] sx sy
    set y [expr {$ybot + $sy / 2.0}]
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $def child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $def $orient child 0 0 parent [q $x]um [q $y]um
    }
    identify $name
    set ::inst($name) [list $def $x $y $orient]
    return [expr {$x + $sx / 2.0}]
}

# Point of an instance given in its own frame
proc at {name px py} {
    lassign $::inst($name) def x y orient
    lassign [turn $orient $px $py] dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

proc frect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] a b
    lassign [at $name $x2 $y2] c d
    rect $layer $a $b $c $d
}

# Guard-ring metal of an instance in the top cell
proc ringbox {name} {
    lassign $::inst($name) def
    lassign $::ring($def) x1 y1 x2 y2
    lassign [at $name $x1 $y1] a b
    lassign [at $name $x2 $y2] c d
    list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

# Outline of an instance in the top cell
proc outline {name} {
    lassign $::inst($name) def x y orient
    lassign [span $def $orient] sx sy
    list [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}

# Terminal positions in the device frame: d drain, s source, g top gate
# contact, gb bottom gate contact, and for fingered devices dN, sN and gN
# counted from the left. Contact centres lie 0.145 um beside the channel and
# 0.275 um (NMOS) or 0.32 um (PMOS) above or below it, as the kit's
# generator draws them.
proc pin {name term} {
    lassign $::inst($name) def
    lassign $::gate($def) gx1 gy1 gx2 gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set nf $::fingers($def)
    set l $::length($def)
    set step [expr {$nf > 1 ? ($gx2 - $gx1 - $l) / ($nf - 1) : 0}]
    switch -regexp -matchvar m -- $term {
        {^d$}  {set p [list [expr {$gx1 - 0.145}] $gy]}
        {^s$}  {set p [list [expr {$gx2 + 0.145}] $gy]}
        {^g$}  {set p [list $gx [expr {$gy2 + $::gap($def)}]]}
        {^gb$} {set p [list $gx [expr {$gy1 - $::gap($def)}]]}
        {^sd(\d+)$} {set p [list [expr {$gx1 + [lindex $m 1] * $step - ($step - $l) / 2.0}] $gy]}
        {^g(\d+)$}  {set p [list [expr {$gx1 + [lindex $m 1] * $step + $l / 2.0}] [expr {$gy2 + $::gap($def)}]]}
        {^gb(\d+)$} {set p [list [expr {$gx1 + [lindex $m 1] * $step + $l / 2.0}] [expr {$gy1 - $::gap($def)}]]}
    }
    at $name {*}$p
}

proc padkind {name term} {
    lassign $::inst($name) def x y orient
    set along [expr {[string match {[ds]*} $term] ? "v" : "h"}]
    if {$orient in {90 270}} {set along [expr {$along eq "v" ? "h" : "v"}]}
    return $along
}

# ---- Terminal connections -------------------------------------------------

# m2 stub from a terminal to its net's track in a channel
proc tie {name term chan net {dx 0} {jog 0}} {
    lassign [pin $name $term] x y
    if {$jog} {rect m1 $x [expr {$y - 0.115}] [expr {$x + $jog}] [expr {$y + 0.115}]}
    set x [expr {$x + $dx + $jog}]
    via1 $x $y [padkind $name $term]
    stub $x $y $::track($chan,$net)
    hook $chan $net $x v2
}

# Stacked vias on a terminal; with a channel, an m4 riser to the track
proc lift {name term {chan ""} {net ""} {dx 0}} {
    lassign [pin $name $term] x y
    set x [expr {$x + $dx}]
    stack $x $y [padkind $name $term]
    if {$chan ne ""} {
        riser $x $y $::track($chan,$net)
        hook $chan $net $x v3
    }
    list $x $y
}

# Source onto the guard ring: away from the gate contact for one-sided
# styles, across to the ring side for turned devices.
proc ground {name} {
    lassign $::inst($name) def x y orient
    lassign $::gate($def) gx1 gy1 gx2 gy2
    lassign $::ring($def) rx1 ry1 rx2 ry2
    set sx [expr {$gx2 + 0.145}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    if {$orient in {90 270}} {
        frect $name m1 $sx [expr {$gy - 0.115}] [expr {$rx2 - 0.085}] [expr {$gy + 0.115}]
    } elseif {$::style($def) eq "bot"} {
        frect $name m1 [expr {$sx - 0.115}] [expr {$ry2 - 0.085}] [expr {$sx + 0.115}] $gy
    } else {
        frect $name m1 [expr {$sx - 0.115}] [expr {$ry1 + 0.085}] [expr {$sx + 0.115}] $gy
    }
}

# m1 of the minimum area on a gate contact that no wire uses
proc cap {name term} {
    lassign [pin $name $term] x y
    if {[padkind $name $term] eq "h"} {set ax 0.18; set ay 0.13} else {set ax 0.13; set ay 0.18}
    rect m1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
}

# Gate, drain and source of a dummy onto the ring, as one block of m1
proc dummy {name} {
    lassign $::inst($name) def
    lassign $::gate($def) gx1 gy1 gx2 gy2
    lassign $::ring($def) rx1 ry1 rx2 ry2
    frect $name m1 [expr {$gx1 - 0.26}] $gy1 [expr {$rx2 - 0.085}] [expr {$gy2 + $::gap($def) + 0.115}]
}

# Diode: drain up to the top gate contact in m2
proc diode {name {term g}} {
    lassign [pin $name d] dx dy
    lassign [pin $name $term] gx gy
    via1 $dx $dy [padkind $name d]
    via1 $gx $gy [padkind $name $term]
    rect m2 [expr {$dx - 0.14}] $dy [expr {$dx + 0.14}] $gy
    rect m2 [expr {$dx - 0.14}] [expr {$gy - 0.14}] [expr {$gx + 0.14}] [expr {$gy + 0.14}]
}

# m1 rail on the guard rings of a row, whose centre line lies 0.265 um
# inside the box of every generated cell
proc rail {ybot x1 x2 {half 0.115}} {
    set y [expr {$ybot + 0.265}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    return $y
}

# m1 from the bottom ring line of an instance down to a row's rail
proc strap {name ybot} {
    lassign [outline $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m1 [expr {$x - 0.3}] [expr {$ybot + 0.15}] [expr {$x + 0.3}] [expr {$y1 + 0.38}]
}

# ---- Fingered devices -----------------------------------------------------
# Pairs and mirrors are drawn as one device of several fingers: the stripes
# between the gates carry the nets listed from the left, and each finger
# has its own gate contact. A stripe on a supply runs in m1 onto the ring.

proc strip {name i chan net} {
    lassign [pin $name sd$i] x y
    via1 $x $y v
    stub $x $y $::track($chan,$net)
    hook $chan $net $x v2
}

proc strip_ground {name i} {
    lassign $::inst($name) def x0 y0 orient
    lassign $::gate($def) gx1 gy1 gx2 gy2
    lassign $::ring($def) rx1 ry1 rx2 ry2
    set nf $::fingers($def)
    set l $::length($def)
    set step [expr {($gx2 - $gx1 - $l) / ($nf - 1)}]
    set sx [expr {$gx1 + $i * $step - ($step - $l) / 2.0}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    frect $name m1 [expr {$sx - 0.115}] [expr {$ry1 + 0.085}] [expr {$sx + 0.115}] $gy
}

# Gate contacts joined in m1 above the channel, one via at finger i
proc gates {name chan net {i 0}} {
    lassign $::inst($name) def
    set nf $::fingers($def)
    lassign [pin $name g0] x1 y
    lassign [pin $name g[expr {$nf - 1}]] x2
    rect m1 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.115}]
    lassign [pin $name g$i] x y
    via1 $x $y h
    stub $x $y $::track($chan,$net)
    hook $chan $net $x v2
}

proc gate {name i chan net} {
    lassign [pin $name g$i] x y
    via1 $x $y h
    stub $x $y $::track($chan,$net)
    hook $chan $net $x v2
}

# Stripes and gates of a fingered device from lists of nets
proc wire {name chan stripes {down ""} {downnets {}}} {
    set i 0
    foreach net $stripes {
        if {$net eq "-"} {
        } elseif {$net in {VSS VDD}} {
            strip_ground $name $i
        } elseif {$net in $downnets} {
            strip $name $i $down $net
        } else {
            strip $name $i $chan $net
        }
        incr i
    }
}

# ---- Devices --------------------------------------------------------------

set mp1  [mos pfet_01v8_lvt  8    0.5  top]
set mp2  [mos pfet_01v8_lvt  2.8  0.35 bot]
set mn2  [mos nfet_01v8_lvt  1.4  0.35 top]
set mn1  [mos nfet_01v8      2    1    top]
set mpd  [mos pfet_01v8_lvt  20   0.5  top]
set pclp [mos pfet_01v8      0.42 0.15 top]
set nclp [mos nfet_01v8      0.42 0.15 top]
set pinv [mos pfet_01v8      0.84 0.15 top]
set ninv [mos nfet_01v8      0.42 0.15 top]
set pdrv [mos pfet_01v8      2    0.15 top]
set ndrv [mos nfet_01v8      1    0.15 top]
set mnd  [mos nfet_01v8      2    1    top]
set msw  [mos nfet_01v8_lvt  4    0.15 rot]
set ms   [mos nfet_01v8      0.42 0.15 rot]
set mm   [mos nfet_01v8      2    4    rot]
set mb   [mos nfet_01v8      1    2    rot]

# ---- Channels -------------------------------------------------------------
# A channel holds horizontal m3 tracks, listed from the top, pitch apart and
# edge away from the rows on either side.

set pitch 0.64
set edge  0.5

proc channel {name nets ybot {edge ""}} {
    if {$edge eq ""} {set edge $::edge}
    set n [llength $nets]
    set i [expr {$n - 1}]
    foreach net $nets {
        set ::track($name,$net) [expr {$ybot + $edge + $i * $::pitch}]
        incr i -1
    }
    expr {$ybot + 2 * $edge + ($n - 1) * $::pitch}
}

proc tallest {defs orient} {
    set h 0
    foreach def $defs {set h [expr {max($h, [height $def $orient])}]}
    return $h
}

# ---- Floorplan ------------------------------------------------------------
# Bottom band: R7 receivers, R6 and R5 band legs (mirror under switch). Above
# it the ring block (rows R4 to R1 with channels C3 to C0) at the right, the
# V-to-I at the left, and the regulator's resistors, capacitors and amplifier
# along the top.

set y 0.0
set row(R7) $y
set y [expr {$y + [tallest [list $mm $mb] 90]}]
set y [channel C6 {IBAND SUM IBASE} $y]
set row(R6) $y
set y [expr {$y + [height $mm 90]}]
set row(R5) $y
set y [expr {$y + [height $ms 90]}]
set y [channel C4 {SUM B3 B2 B1 B0} $y]
set band $y

# C2 carries the five ring nodes between VSS shields. N5 also drives the
# restorer's gates, about 0.9 fF, so its lane lies at the edge of C2 with
# a shield above it only. A shield below would add about as much again.
set ringlanes {S0 N1 S1 N2 S2 N3 S3 N4 S4 N5}
set row(R4) $band
set y [expr {$y + [tallest [list $mn1 $mnd $ninv] 0]}]
set y [channel C3 {NB ENB EN} $y]
set row(R3) $y
set y [expr {$y + [tallest [list $mn2 $nclp $ninv $ndrv] 0]}]
set y [channel C2 $ringlanes $y 0.5]
set row(R2) $y
set y [expr {$y + [tallest [list $mp2 $pclp $pinv $pdrv] 0]}]
set y [channel C1 {EN NB PB} $y]
set row(R1) $y
set y [expr {$y + [tallest [list $mp1 $pclp] 0]}]
set ringtop [channel C0 {PB} $y]

# Logic nets share C2's lanes right of the ring.
foreach {net lane} {X2 N1 X1 N2 O1 N3 O2 N4 EN N5} {
    set track(C2,$net) $track(C2,$lane)
}
set track(C3,O1) $track(C3,EN)

# ---- Ring -----------------------------------------------------------------
# Five columns at pitch p, each a stage (switches turned so that their drains
# face right) and a clamp slot. The stages stand in the order 2 4 1 3 5.
# Inputs then sit at x_in(c) and outputs half a pitch to the right, and
# every ring node runs 2.5 pitches from an output to the next input: the
# five routes are one shape moved by half a pitch each time. N1 to N5 take
# the lanes of C2 in order.

set wp2    [width $mp2]
set wclamp [width $pclp]
set wcol   [width $pinv]
set p      [expr {$wp2 + $wclamp}]
set wlogic [expr {6 * $wcol + 1.3}]
set xright 71.3
set XR     [expr {$xright - 5 * $p - $wlogic}]
set order  {2 4 1 3 5}

proc xin {c} {expr {$::XR + $c * $::p + $::wp2 / 2.0}}
proc xout {c} {expr {[xin $c] + $::p / 2.0}}

# Jog heights: the clamp drains sit inside the switch drains, near C2.
lassign $gate($mp2) - py1 - py2
lassign $gate($mn2) - ny1 - ny2
lassign $bbox($mp2) - by1
lassign $bbox($mn2) - nby1
set yp [expr {$row(R2) + $py1 - $by1 + 0.3}]
set yn [expr {$row(R3) + $ny2 - $nby1 - 0.3}]

proc drain_y {def orient} {
    lassign $::gate($def) gx1 gy1 gx2 gy2
    lassign $::bbox($def) bx1 by1 bx2 by2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    if {$orient eq "v"} {set gy [expr {-$gy}]; set by1 [expr {-$by2}]}
    expr {$gy - $by1}
}

foreach k $order {
    set c [lsearch $order $k]
    set x [xin $c]
    set xo [xout $c]
    put MP1_$k $mp1 [expr {$x + 0.075}] $row(R1) 0
    put MP2_$k $mp2 $x $row(R2) h
    put MN2_$k $mn2 $x $row(R3) h
    put MN1_$k $mn1 [expr {$x + 0.325}] $row(R4) 0
    ground MP1_$k
    ground MN1_$k
    tie MP1_$k g C0 PB
    tie MN1_$k g C3 NB

    # Source nodes are straight m2 verticals to the starve devices.
    lassign [pin MP1_$k d] sx sy1
    lassign [pin MP2_$k s] sx sy2
    via1 $sx $sy1 v
    via1 $sx $sy2 v
    stub $sx $sy2 $sy1
    lassign [pin MN2_$k s] sx sy1
    lassign [pin MN1_$k d] sx sy2
    via1 $sx $sy1 v
    via1 $sx $sy2 v
    stub $sx $sy2 $sy1

    # Input vertical from gate to gate, output vertical from jog to jog
    set out N$k
    set in N[expr {$k == 1 ? 5 : $k - 1}]
    lassign [pin MP2_$k gb] gx gp
    lassign [pin MN2_$k g] gx gn
    via1 $gx $gp h
    via1 $gx $gn h
    stub $gx $gn $gp
    hook C2 $in $gx v2
    lassign [pin MP2_$k d] dx
    via1 $dx $yp v
    via1 $dx $yn v
    hbar m2 $yp [expr {$dx - 0.14}] [expr {$xo + 0.14}]
    hbar m2 $yn [expr {$dx - 0.14}] [expr {$xo + 0.14}]
    stub $xo $yn $yp
    hook C2 $out $xo v2

    # Clamp: a PMOS to VREG on N1, N3 and N5, an NMOS to VSS on N2 and N4,
    # with its drain on the output jog.
    if {$k % 2} {
        put MF$k $pclp $xo [expr {$yp - [drain_y $pclp 0]}] 0
        tie MF$k g C1 EN
    } else {
        put MF$k $nclp $xo [expr {$yn - [drain_y $nclp v]}] v
        tie MF$k g C3 ENB
    }
    ground MF$k
    lassign [pin MF$k d] cx cy
    via1 $cx $cy v
}

# The restorer's input pair hangs on N5's output: MR1N in the empty slot
# under it with its gate on the lower jog, MR1P beside the clamp.
set c4 [lsearch $order 5]
set xo [xout $c4]
lassign $gate($ninv) - - - gy2
lassign $bbox($ninv) - by1
put MR1N $ninv $xo [expr {$yn - ($gy2 + $gap($ninv) - $by1)}] 0
lassign [pin MR1N g] gx gy
via1 $gx $gy h
ground MR1N
tie MR1N d C3 O1

set xl [expr {$XR + 5 * $p}]
put MR1P $pinv [expr {$xl + $wcol / 2.0}] $row(R2) v
ground MR1P
lassign [pin MR1P g] gx gy
via1 $gx $gy h
hbar m2 $gy $xo $gx
lassign [lift MR1P d C3 O1] xo1
hook C2 O1 $xo1 v3

# Shields: VSS lanes from half a pitch left of the first input to half a
# pitch right of the last output, tied by m2 verticals at both ends.
set xs1 [expr {[xin 0] - $p / 2.0}]
set xs2 [xin 5]
foreach lane {S0 S1 S2 S3 S4} {
    hbar m3 $track(C2,$lane) [expr {$xs1 - 0.21}] [expr {$xs2 + 0.21}] 0.17
    via2 $xs1 $track(C2,$lane)
    via2 $xs2 $track(C2,$lane)
}
set yr3 [expr {$row(R3) + 0.265}]
foreach xs [list $xs1 $xs2] {
    stub $xs $yr3 $track(C2,S0)
    via1 $xs $yr3 h
}

# ---- Logic ----------------------------------------------------------------
# Columns of a flipped PMOS over an NMOS right of the ring: restorer MR2 on
# VREG, then on VDD the level shifter (MS1, MS2), the output driver MR3 and
# the enable inverter. Gates meet in C2, drains are joined by m4 risers.

set xc(MR2) [expr {$xl + 1.5 * $wcol}]
set xc(MS1) [expr {$xl + 2.5 * $wcol + 1.3}]
set xc(MS2) [expr {$xc(MS1) + $wcol}]
set xc(MR3) [expr {$xc(MS2) + $wcol}]
set xc(MEN) [expr {$xc(MR3) + $wcol}]
set cells {
    MR2 pinv ninv
    MS1 pclp ndrv
    MS2 pclp ndrv
    MR3 pdrv ndrv
    MEN pinv ninv
}
foreach {name pdef ndef} $cells {
    put ${name}P [set $pdef] $xc($name) $row(R2) v
    put ${name}N [set $ndef] $xc($name) $row(R3) 0
    ground ${name}P
    ground ${name}N
    lassign [lift ${name}P d] dx dp
    lassign [lift ${name}N d] dx dn
    riser $dx $dn $dp
    set xd($name) $dx
    set yd($name) [list $dn $dp]
}

# Joined gates: MR2 on O1, MR3 on X1, MEN on EN
foreach {name net} {MR2 O1 MR3 X1 MEN EN} {
    lassign [pin ${name}P g] gx gp
    lassign [pin ${name}N g] gx gn
    via1 $gx $gp h
    via1 $gx $gn h
    stub $gx $gn $gp
    hook C2 $net $gx v2
}

# Cross-coupled shifter: each PMOS gate takes the other side, each NMOS
# gate one restorer output.
foreach {name pnet nnet} {MS1 X2 O1 MS2 X1 O2} {
    lassign [pin ${name}P g] gx gp
    via1 $gx $gp h
    stub $gx $gp $track(C2,$pnet)
    hook C2 $pnet $gx v2
    lassign [pin ${name}N g] gx gn
    via1 $gx $gn h
    stub $gx $gn $track(C2,$nnet)
    hook C2 $nnet $gx v2
}
foreach {name net} {MR2 O2 MS1 X1 MS2 X2} {
    hook C2 $net $xd($name) v3
}

# ENB down to C3; EN joins C1, C2 and C3 beside the inverter.
riser $xd(MEN) $track(C3,ENB) [lindex $yd(MEN) 0]
hook C3 ENB $xd(MEN) v3
set xen [expr {$xc(MR3) + 1.0}]
riser $xen $track(C3,EN) $track(C1,EN)
foreach chan {C1 C2 C3} {hook $chan EN $xen v3}

# ---- Bias -----------------------------------------------------------------
# The summing diode MPD stands left of the ring from R1 down into C2, in the
# orientation of the starve sources. MPN and the pull-up MPU sit in R1 over
# the logic, the enable switch MSW, the NB diode and its pull-down in R4.

set wmp1 [width $mp1]
put MPD $mpd [expr {$XR - 0.4 - [width $mpd] / 2.0}] [expr {$row(R1) + [height $mp1] - [height $mpd]}] 0
ground MPD
diode MPD
lassign [outline MPD] x1 y1 x2 y2
lassign [outline MP1_[lindex $order 0]] x3
rect nwell $x2 $row(R2) $x3 $y2
tie MPD g C0 PB

put MPN $mp1 [expr {$xl + $wmp1 / 2.0}] $row(R1) 0
put MPU $pclp [expr {$xl + $wmp1 + $wclamp / 2.0}] $row(R1) v
foreach name {MPN MPU} {ground $name}
tie MPN g C0 PB
tie MPN d C1 NB
tie MPU g C1 EN
tie MPU d C0 PB

# MSW turned. PB rises from its drain at xpb, clear of the logic's drain
# risers, and SUM leaves its source 1.6 um further right.
set xpb [expr {$xl + 2.0}]
put MSW $msw [expr {$xpb + 0.8}] $row(R4) 90
tie MSW s C4 SUM 0.8
tie MSW g C3 EN
cap MSW gb
lift MSW d C1 PB -0.8

lassign [outline MSW] - - x
set x [put MND $mnd [expr {$x + 0.1 + [width $mnd] / 2.0}] $row(R4) 0]
put MNP $ninv [expr {$x + $wcol / 2.0}] $row(R4) 0
foreach name {MND MNP} {ground $name}
tie MND g C3 NB
tie MND d C3 NB
tie MNP g C3 ENB
tie MNP d C3 NB 0 -0.6

set xnb [expr {$xl + 5.6}]

# C1's PB (from MSW) joins C0 right of the VREG bus.
set xpb2 [expr {$xl + 4.9}]
riser $xpb2 $track(C1,PB) $track(C0,PB)
hook C1 PB $xpb2 v3
hook C0 PB $xpb2 v3
riser $xnb $track(C3,NB) $track(C1,NB)
hook C1 NB $xnb v3
hook C3 NB $xnb v3

# ---- Band legs ------------------------------------------------------------
# Switch over unit mirror, both turned so that drains face up. The bits are
# spread symmetrically about the middle leg, and a dummy leg ends each side.

set bits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set wleg [width $mm 90]
set xlegs 0.0
set n 0
foreach bit [concat D $bits D] {
    set x [expr {$xlegs + ($n + 0.5) * $wleg}]
    put MS$n $ms $x $row(R5) 90
    put MM$n $mm $x $row(R6) 90
    cap MS$n gb
    if {$bit eq "D"} {
        dummy MS$n
        dummy MM$n
    } else {
        ground MM$n
        tie MS$n d C4 SUM
        tie MS$n g C4 B$bit
        tie MM$n g C6 IBAND
        lassign [pin MS$n s] sx sy
        lassign [pin MM$n d] dx dy
        via1 $sx $sy h
        via1 $dx $dy h
        stub $sx $sy $dy
    }
    incr n
}
set xlegend [expr {$xlegs + $n * $wleg}]

# ---- Receivers ------------------------------------------------------------
# The five IBAND diode units are centred under the middle leg, the nine
# IBASE diode units (D) and six base units (M) flank them as D M D M D M D
# on both sides, and the ninth diode unit takes the far right.

set wmb [width $mb 90]
set xmid [expr {$xlegs + 8.5 * $wleg}]
set x [expr {$xmid - 2.5 * $wleg - 7 * $wmb}]
set units {D M D M D M D - - - - - D M D M D M D D}
set i 0
foreach unit $units {
    if {$unit eq "-"} {
        set x [put MLD$i $mm [expr {$x + $wleg / 2.0}] $row(R7) 90]
        ground MLD$i
        tie MLD$i d C6 IBAND
        tie MLD$i g C6 IBAND
    } else {
        set x [put MB$i $mb [expr {$x + $wmb / 2.0}] $row(R7) 90]
        ground MB$i
        tie MB$i g C6 IBASE
        tie MB$i d C6 [expr {$unit eq "D" ? "IBASE" : "SUM"}]
    }
    incr i
}

# SUM joins C4 and C6 over the dummy leg at the left.
set xsum [expr {$xlegs + 0.5}]
riser $xsum $track(C6,SUM) $track(C4,SUM)
hook C4 SUM $xsum v3
hook C6 SUM $xsum v3

# ---- V-to-I ---------------------------------------------------------------
# Left of the ring block, in three rows under its resistors. VN0: the output
# mirror (MNV with both MNS fingers, SUM down into C4) and the IBASE units
# (MOFF, MNB and MTN as one device of ten fingers). VN1: the NMOS input pair
# as ABBA fingers and its two load mirrors. VP: the PMOS input pair, the
# mirrors, the folding bias and M1 with M1B, all turned so their gates face
# CV1.

set ib   [mos nfet_01v8      1 2 top 10]
set mnvs [mos nfet_01v8_lvt  4 1 top 3]
set mi   [mos nfet_01v8_lvt  4 1 top 4]
set mln  [mos nfet_01v8_lvt  1 1 top 2]
set mip  [mos pfet_01v8_lvt  4 1 top 4]
set mlp  [mos pfet_01v8_lvt  2 1 top 4]
set mpbt [mos pfet_01v8_lvt  2 2 top 2]
set m1p  [mos pfet_01v8_lvt  4 2 top 4]

set xvi [expr {$XR - 3.8 - 0.4}]
set y $band
set row(VN0) $y
set y [expr {$y + [tallest [list $ib $mnvs] 0]}]
set y [channel CV0 {TN PBI VC IBASE} $y]
set row(VN1) $y
set y [expr {$y + [tallest [list $mi $mln] 0]}]
set y [channel CV1 {VC PBI TP G VIF VCTRL BL BN1 BN2 BP} $y]
set row(VP) $y
set y [expr {$y + [tallest [list $mip $mlp $mpbt $m1p] 0]}]
set row(VR) [expr {$y + 0.3}]

set x [put MNVS $mnvs [expr {[width $mnvs] / 2.0}] $row(VN0) 0]
wire MNVS CV0 {VC VSS SUM VSS} C4 {SUM}
gates MNVS CV0 VC 1
set x [put IB $ib [expr {$x + [width $ib] / 2.0}] $row(VN0) 0]
wire IB CV0 {VSS VC VSS VC VSS VC VSS PBI VSS TN VSS}
gates IB CV0 IBASE 5

set x [put MI $mi [expr {[width $mi] / 2.0}] $row(VN1) 0]
wire MI CV1 {BL TN G TN BL} CV0 {TN}
foreach i {0 1 2 3} net {VIF VCTRL VCTRL VIF} {gate MI $i CV1 $net}
set x [put MLN12 $mln [expr {$x + [width $mln] / 2.0}] $row(VN1) 0]
wire MLN12 CV1 {BN1 VSS G}
gates MLN12 CV1 BN1 1
set x [put MLN34 $mln [expr {$x + [width $mln] / 2.0}] $row(VN1) 0]
wire MLN34 CV1 {BN2 VSS BP}
gates MLN34 CV1 BN2 1

# VC and PBI cross VN1 to CV0.
foreach net {VC PBI} x {20.0 21.2} {
    riser $x $track(CV0,$net) $track(CV1,$net)
    hook CV0 $net $x v3
    hook CV1 $net $x v3
}

# PMOS row, turned so that its contacts face CV1: M1 with M1B and the
# folding bias over the NMOS row, whose tracks lie in the lower half of
# CV1, then the PMOS input pair and the load mirrors.
set ypv [expr {$row(VP)}]
set x [put M1 $m1p [expr {[width $m1p] / 2.0}] $ypv v]
wire M1 CV1 {- VDD VC VDD -}
gates M1 CV1 G 1
set x [put MPBT $mpbt [expr {$x + [width $mpbt] / 2.0}] $ypv v]
wire MPBT CV1 {PBI VDD TP}
gates MPBT CV1 PBI 1
set x [put MIP $mip [expr {$x + [width $mip] / 2.0}] $ypv v]
wire MIP CV1 {BN1 TP BN2 TP BN1}
foreach i {0 1 2 3} net {VIF VCTRL VCTRL VIF} {gate MIP $i CV1 $net}
set x [put MLP $mlp [expr {$x + [width $mlp] / 2.0}] $ypv v]
wire MLP CV1 {BL VDD G VDD BP}
foreach i {0 1 2 3} net {BL BL BP BP} {gate MLP $i CV1 $net}

# Resistors RZ, RV1, RV2 and RV3 from the left, as snakes whose ends all
# lie at their feet, joined in m1 from end to end.

# Magic extracts a snake of nx segments of length l as nx * l - 4.29 +
# 0.13 * nx: the end contacts take 2.15 um each, every bend adds 0.13 um.
proc snake {total nx} {
    res [expr {round(($total + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}] $nx
}

proc ends {name} {
    lassign $::inst($name) def
    lassign $::ends($def) x1 y1 x2 y2
    concat [at $name $x1 $y1] [at $name $x2 $y2]
}

# m1 and mcon on an end stripe, with a via when asked
proc endpad {x y {via 0}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y - 0.33}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.33}] [expr {$x + 0.085}] [expr {$y + 0.5}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.6}] [expr {$x + 0.145}] [expr {$y + 0.6}]
    if {$via} {via1 $x $y v}
}

set rv [snake 29 6]
set rz [snake 40 8]
set x [expr {$xvi - 3 * [width $rv] - [width $rz]}]
set x [put RZ $rz [expr {$x + [width $rz] / 2.0}] $row(VR) 0]
foreach name {RV1 RV2 RV3} {
    set x [put $name $rv [expr {$x + [width $rv] / 2.0}] $row(VR) 0]
}
foreach {a b} {RZ RV1 RV1 RV2 RV2 RV3} {
    lassign [ends $a] - - xa ya
    lassign [ends $b] xb yb
    endpad $xa $ya
    endpad $xb $yb
    rect m1 $xa [expr {$ya - 0.145}] $xb [expr {$ya + 0.145}]
}
lassign [ends RV3] - - xa ya
endpad $xa $ya
lassign $ring($rv) rx1 ry1
rect m1 [expr {$xa - 0.145}] [lindex [at RV3 0 $ry1] 1] [expr {$xa + 0.145}] $ya
lassign [ends RZ] xczv yczv xvir yvir
endpad $xczv $yczv
via1 $xvir $yvir v

# M1's two VIR stripes joined in m2 above their middle, and up to RZ
lassign [pin M1 sd0] x1 ym
lassign [pin M1 sd4] x2
set yvirb [expr {$ym + 1.0}]
via1 $x1 $yvirb v
via1 $x2 $yvirb v
hbar m2 $yvirb $x1 [expr {max($x2, $xvir) + 0.14}]
stub $xvir $yvirb $yvir

# ---- Regulator ------------------------------------------------------------
# Along the top: the sense divider and RC as snakes under the compensation
# capacitor, then the decoupling MOSFET MC right over the ring's R1 with its
# gates on VREG, and the pass device MP. The amplifier (MT, the MA/MB pair
# as ABBA fingers, the MLA/MLB mirror) is a row above MC, turned so that it
# faces the channel CR between them.

set ytb [expr {max($ringtop, [lindex [outline RZ] 3])}]

set rdiv [snake 50 4]
set rc   [snake 40 4]
set x 0.8
foreach name {RB3 RB2 RB1 RT2 RT1} {
    set x [put $name $rdiv [expr {$x + [width $rdiv] / 2.0}] $ytb 0]
}
set x [put RC $rc [expr {$x + 0.6 + [width $rc] / 2.0}] $ytb 0]
set xres $x

# Divider ends joined in m1 at the feet; the tap and VRS leave in m2.
foreach {a b} {RB3 RB2 RB2 RB1 RB1 RT2 RT2 RT1} {
    lassign [ends $a] - - xa ya
    lassign [ends $b] xb yb
    endpad $xa $ya
    endpad $xb $yb
    rect m1 $xa [expr {$ya - 0.145}] $xb [expr {$ya + 0.145}]
}
lassign [ends RB3] xa ya
endpad $xa $ya
lassign $ring($rdiv) rx1 ry1
rect m1 [expr {$xa - 0.145}] [lindex [at RB3 0 $ry1] 1] [expr {$xa + 0.145}] $ya
lassign [ends RB1] - - xtap ytap
via1 $xtap $ytap v
lassign [ends RT1] - - xvrs yvrs
endpad $xvrs $yvrs 1
lassign [ends RC] xcz ycz xrc yrc
endpad $xcz $ycz
endpad $xrc $yrc

set mc [mos nfet_01v8 5 4 top 8]
set mpass [mos pfet_01v8_lvt 5 0.5 top 4]
set x [put MC $mc [expr {$xres + 0.4 + [width $mc] / 2.0}] $ytb v]
wire MC - {VSS VSS VSS VSS VSS VSS VSS VSS VSS}
set x [put MP $mpass [expr {$x + 0.6 + [width $mpass] / 2.0}] $ytb 0]

set y [expr {$ytb + [tallest [list $mc $mpass] 0]}]
set y [channel CR {GP DB TAP VCAL IBASE TA} $y]
set row(RA) $y

set mt   [mos nfet_01v8     1 2 top 2]
set mab  [mos nfet_01v8_lvt 2 1 top 4]
set mlab [mos pfet_01v8_lvt 2 1 top 2]
set x [expr {[lindex [outline MC] 0] + 18.0}]
set x [put MT $mt [expr {$x + [width $mt] / 2.0}] $row(RA) v]
wire MT CR {VSS TA VSS}
gates MT CR IBASE 0
set x [put MAB $mab [expr {$x + [width $mab] / 2.0}] $row(RA) v]
wire MAB CR {GP TA DB TA GP}
foreach i {0 1 2 3} net {VCAL TAP TAP VCAL} {gate MAB $i CR $net}
lassign [outline MP] xmp1 - xmp2
set x [put MLAB $mlab [expr {($xmp1 + $xmp2) / 2.0}] $row(RA) v]
wire MLAB CR {GP VDD DB}
gates MLAB CR DB 1
set ycell [expr {$row(RA) + [tallest [list $mt $mab $mlab] 0]}]

# MC's gates on VREG: joined along its foot, down to the m1 line on the
# rings of R1 at three places, and to RC.
lassign [pin MC g0] x1 yg
lassign [pin MC g7] x2
rect m1 [expr {$x1 - 0.2}] [expr {$yg - 0.115}] [expr {$x2 + 0.2}] [expr {$yg + 0.115}]
set yr1top [expr {$row(R1) + [height $mp1] - 0.265}]
foreach i {2 4 6} {
    lassign [pin MC g$i] x
    via1 $x $yg h
    stub $x $yr1top $yg
    via1 $x $yr1top h
}
rect m1 [expr {$xrc - 0.145}] $yg [expr {$xrc + 0.145}] $yrc
rect m1 [expr {$xrc - 0.145}] [expr {$yg - 0.115}] $x1 [expr {$yg + 0.115}]

# MP: sources onto its ring (VDD), drains down to the same m1 line, gates
# joined and up to GP.
foreach i {0 2 4} {strip_ground MP $i}
gates MP CR GP 0
foreach i {1 3} {
    lassign [pin MP sd$i] x y
    via1 $x $y v
    stub $x $yr1top $y
    via1 $x $yr1top h
}

# Tap from the divider under the capacitor to CR, clear of the feet
set xtapup [expr {[lindex [outline MC] 0] + 1.0}]
set ytapjog [expr {$ytb + 3.2}]
stub $xtap $ytap $ytapjog
hbar m2 $ytapjog [expr {$xtap - 0.14}] [expr {$xtapup + 0.14}]
stub $xtapup $ytapjog $track(CR,TAP)
hook CR TAP $xtapup v2

# Compensation capacitors. The regulator's sits over the divider with its
# plate meeting the GP track; RC's far end reaches its top plate below it.
# The V-to-I's sits over the PMOS row and RV3 to RV1; G rises to its plate
# strip and CZ leaves its top plate upwards to RZ.
set cap [mim 10 10]
lassign [span $cap 0] wcap hcap
set xcap [expr {[lindex [outline RC] 0] - 0.9 - $wcap / 2.0}]
put CREG $cap $xcap [expr {$ytb + 1.9}] 0
lassign [outline CREG] cx1 cy1 cx2 cy2
rect m3 $cx2 [expr {$track(CR,GP) - 0.17}] [expr {$cx2 + 1.0}] [expr {$track(CR,GP) + 0.17}]
hook CR GP [expr {$cx2 + 0.8}] v2
set yczr [expr {$cy1 - 0.55}]
stack $xcz $ycz v
riser $xcz [expr {$yczr - 0.2}] $ycz
hbar m4 $yczr [expr {$cx1 + 3.0 - 0.17}] [expr {$xcz + 0.17}] 0.2
riser [expr {$cx1 + 3.0}] [expr {$yczr - 0.2}] [expr {$cy1 + 2.0}]

set capv [mim 14 10]
lassign [span $capv 0] wcapv hcapv
put CVI $capv [expr {[lindex [outline MLP] 2] - 0.6 - $wcapv / 2.0}] [expr {$ytb - 0.9 - $hcapv}] 0
lassign [outline CVI] vx1 vy1 vx2 vy2
set xg [expr {$vx2 - 0.26}]
riser $xg $track(CV1,G) [expr {$vy1 + 1.0}]
hook CV1 G $xg v3
stack $xczv $yczv v
set yczt [expr {($vy1 + $vy2) / 2.0}]
hbar m4 $yczt [expr {$xczv - 0.17}] [expr {$vx1 + 2.0}] 0.2
riser $xczv $yczv $yczt

# IBASE: from C6 up to CV0, then on to CR at the edge of the V-to-I.
riser 17.5 $track(C6,IBASE) $track(CV0,IBASE)
hook C6 IBASE 17.5 v3
hook CV0 IBASE 17.5 v3
set xib [expr {$XR - 4.25}]
riser $xib $track(CV0,IBASE) $track(CR,IBASE)
hook CV0 IBASE $xib v3
hook CR IBASE $xib v3


# ---- Tracks ---------------------------------------------------------------
# Each track runs between its outermost hooks, so ring nodes carry no
# padding. Input tracks run out to the left edge.

proc extent {key} {
    set xs {}
    foreach hook $::hooks($key) {lappend xs [lindex $hook 0]}
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

foreach key [array names hooks] {
    lassign [split $key ,] chan net
    set y $track($key)
    lassign [extent $key] a b
    if {"$chan,$net" in {C4,B0 C4,B1 C4,B2 C4,B3 C6,IBAND C6,IBASE CV1,VIF CV1,VCTRL}} {set a [expr {min($a, 0.0)}]}
    rect m3 [expr {$a - 0.21}] [expr {$y - 0.17}] [expr {$b + 0.21}] [expr {$y + 0.17}]
    foreach hook $hooks($key) {
        lassign $hook x kind
        if {$kind eq "v2"} {via2 $x $y} else {via3 $x $y}
    }
}

# ---- Supplies -------------------------------------------------------------
# m1 rails on the guard rings of every row. VSS rises at the left edge
# through the bands and left of MPD from R5 to the regulator's row; VDD
# rises at the left edge from the PMOS row of the V-to-I to an m4 strap
# along the top, which comes down again beside MP to the shifter's rail.

set xvdd 0.3
set xvss 1.3
set xvss2 [expr {$XR - 3.4}]
set xvdd2 [expr {$xright - 0.3}]

proc railstack {x y} {stack $x $y h}

foreach name {R7 R6 R5} {
    set y [rail $row($name) 0.0 [expr {$xlegend + 0.2}]]
    lappend rails(VSS) $y
}
foreach name {VN0 VN1} {
    set y [rail $row($name) 0.0 $xvi]
    lappend rails(VSS) $y
}
foreach y $rails(VSS) {railstack $xvss $y}
riser $xvss [lindex $rails(VSS) 0] [lindex $rails(VSS) end]

foreach name {R5 R4 R3} {
    set y [expr {$row($name) + 0.265}]
    if {$name ne "R5"} {rail $row($name) [expr {$XR - 3.8}] $xright}
    railstack $xvss2 $y
}
set ytbr [expr {$ytb + 0.265}]
rail $ytb 0.8 [lindex [outline MC] 2]
railstack $xvss2 $ytbr
riser $xvss2 [expr {$row(R5) + 0.265}] $ytbr

# The V-to-I's resistors sit on the regulator's VSS line.
rect m1 [lindex [outline RV3] 0] [expr {$ytb - 0.38}] $xvi [expr {$ytb + 0.38}]

# Amplifier NMOS: ring line above CR down to MC's ring line
lassign [outline MT] x1 - x2
set ya [expr {$row(RA) + 0.265}]
rect m1 $x1 [expr {$ya - 0.115}] [lindex [outline MAB] 2] [expr {$ya + 0.115}]
set ymc [expr {$ytb + [height $mc] - 0.265}]
set xa [expr {$x1 + 0.5}]
railstack $xa $ya
railstack $xa $ymc
riser $xa $ymc $ya

# VDD
set yvp [rail $row(VP) 0.0 $xvi]
set ystrap [expr {$ycell - 0.265}]
railstack $xvdd $yvp
railstack $xvdd $ystrap
riser $xvdd $yvp $ystrap
lassign [outline MLAB] x1 - x2
set xm [expr {($x1 + $x2) / 2.0}]
lassign [ringbox MLAB] - - x2
railstack [expr {$x2 - 0.4}] $ystrap
hbar m4 $ystrap $xvdd [expr {$x2 - 0.4}] 0.25
set yml [expr {$row(RA) + 0.265}]
set ymp [expr {$ytb + [height $mpass] - 0.265}]
lassign [pin MLAB sd1] xr yr
stack $xr $yr v
railstack $xr $ymp
riser $xr $ymp $yr
set yd2 [rail $row(R2) [expr {$xc(MS1) - $wcol / 2.0}] $xright]
set ympb [rail $ytb [lindex [outline MP] 0] $xright]
railstack $xvdd2 $yd2
railstack $xvdd2 $ympb
riser $xvdd2 $yd2 $ympb

# VREG: the R1 and R2 rails of the ring, joined by risers at both ends and
# an m4 bus along R1, and a wide m1 line on R1's ring tops that MPD, MC,
# MP and RC reach.
set xvreg1 [expr {$XR - 0.2}]
set xvreg2 [expr {$xl + 4.1}]
set yr2 [rail $row(R2) [expr {$XR - 0.45}] [expr {$xl + 4.7}]]
set yr1 [rail $row(R1) [expr {$XR - 0.45}] [expr {$xl + $wmp1 + $wclamp}]]
rect m1 [lindex [outline MPD] 0] [expr {$yr1top - 0.115}] [lindex [outline MP] 2] [expr {$yr1top + 0.4}]
foreach x [list $xvreg1 $xvreg2] {
    railstack $x $yr2
    railstack $x $yr1
    railstack $x $yr1top
    riser $x $yr2 $yr1top
}
hbar m4 $yr1 $xvreg1 $xvreg2 0.4

# Instances off a row's bottom line reach its rail through a short strap.
foreach name [array names inst] {
    lassign [outline $name] x1 y1 x2 y2
    if {$x1 < $XR - 4.0 || $y1 > $ringtop} continue
    foreach r {R1 R2 R3 R4} {
        if {$y1 > $row($r) + 0.02 && $y1 < $row($r) + 2.5 && $name ne "MPD"} {strap $name $row($r)}
    }
}

# ---- Ports ----------------------------------------------------------------

proc pinlabel {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name center $layer
}

# Labels in the schematic's port order
lassign [extent CR,VCAL] xvcal
set index 1
foreach {name layer x y} [list \
    VCTRL m3 0.0 $track(CV1,VCTRL) \
    B0    m3 0.0 $track(C4,B0) \
    B1    m3 0.0 $track(C4,B1) \
    B2    m3 0.0 $track(C4,B2) \
    B3    m3 0.0 $track(C4,B3) \
    IBAND m3 0.0 $track(C6,IBAND) \
    IBASE m3 0.0 $track(C6,IBASE) \
    EN    m4 $xen $track(C2,EN) \
    VCAL  m3 $xvcal $track(CR,VCAL) \
    VREG  m4 [expr {($xvreg1 + $xvreg2) / 2.0}] $yr1 \
    VRS   m2 $xvrs $yvrs \
    VIR   m2 $xvir $yvirb \
    VIF   m3 0.0 $track(CV1,VIF) \
    CLK   m4 $xd(MR3) [expr {([lindex $yd(MR3) 0] + [lindex $yd(MR3) 1]) / 2.0}] \
    VDD   m4 $xvdd [expr {($yvp + $ystrap) / 2.0}] \
    VSS   m4 $xvss [lindex $rails(VSS) 0]] {
    pinlabel $name $layer $x $y
    port make $index
    incr index
}


# ---- Output ---------------------------------------------------------------

select top cell
puts "ditlok_vco: [box values] um"
gds write ditlok_vco

# ---- Ring node loads ------------------------------------------------------
# A flat copy with N1 to N5 labelled on their tracks is extracted with every
# capacitance kept, for meas/ring_loads.tcl to sum per node.

set nodes {}
foreach key [array names hooks C2,N?] {
    lassign [split $key ,] - net
    lassign [extent $key] a
    lappend nodes $net $a $track($key)
}
flatten ditlok_vco_flat
load ditlok_vco_flat
foreach {net x y} $nodes {pinlabel $net m3 $x $y}
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o ditlok_vco_flat.spice
quit -noprompt
