# ---------------------------------------------------------------------------
# ditlok_vco.tcl -- ring VCO with band legs, drawn in Magic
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

# Every m2 stub or m4 riser that ends on a channel track is recorded here;
# the tracks are drawn at the end from these hooks.
proc hook {chan net x kind} {lappend ::hooks($chan,$net) [list $x $kind]}

# ---- Kit devices ----------------------------------------------------------
# style sup: source on a supply, gate contact on top only, so the source can
# run straight down to the guard ring. mid: both gate contacts. rot: both
# gate contacts, ring metal on the sides that become top and bottom when the
# device is turned by 90 degrees.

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

proc mos {type w l style} {
    set key $type/$w/$l/$style
    if {[info exists ::defs($key)]} {return $::defs($key)}
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    switch $style {
        sup {dict set params botc 0; dict set params viagb 100; dict set params viagt 100}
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
    set ::defs($key) $def
}

proc res {w l} {
    set params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set params w $w
    dict set params l $l
    dict set params viagl 100
    dict set params viagr 100
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 GEN {*}$params
    set def [instance list celldef GEN]
    select cell GEN
    delete
    load $def

    # Only the end contacts lie near the axis; the box of all contacts would
    # take in the guard ring's.
    box values -0.5um -50um 0.5um 50um
    select area mcon
    set ::ends($def) [select bbox]
    box values -50um -50um 50um 50um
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

# Terminal positions in the device frame: d drain, s source, g top gate
# contact, gb bottom gate contact. Contact centres lie 0.145 um beside the
# channel and 0.275 um (NMOS) or 0.32 um (PMOS) above or below it, as the
# kit's generator draws them.
proc pin {name term} {
    lassign $::inst($name) def
    lassign $::gate($def) gx1 gy1 gx2 gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gx [expr {($gx1 + $gx2) / 2.0}]
    switch $term {
        d  {set p [list [expr {$gx1 - 0.145}] $gy]}
        s  {set p [list [expr {$gx2 + 0.145}] $gy]}
        g  {set p [list $gx [expr {$gy2 + $::gap($def)}]]}
        gb {set p [list $gx [expr {$gy1 - $::gap($def)}]]}
    }
    at $name {*}$p
}

proc padkind {name term} {
    lassign $::inst($name) def x y orient
    set along [expr {$term in {d s} ? "v" : "h"}]
    if {$orient in {90 270}} {set along [expr {$along eq "v" ? "h" : "v"}]}
    return $along
}

# ---- Terminal connections -------------------------------------------------

# m2 stub from a terminal to its net's track in a channel
proc tie {name term chan net} {
    lassign [pin $name $term] x y
    via1 $x $y [padkind $name $term]
    stub $x $y $::track($chan,$net)
    hook $chan $net $x v2
}

# Stacked vias on a terminal; with a channel, an m4 riser to the track
proc lift {name term {chan ""} {net ""}} {
    lassign [pin $name $term] x y
    stack $x $y [padkind $name $term]
    if {$chan ne ""} {
        riser $x $y $::track($chan,$net)
        hook $chan $net $x v3
    }
    list $x $y
}

# Source onto the guard ring: down the device for style sup, across to the
# ring side for turned devices.
proc ground {name} {
    lassign $::inst($name) def x y orient
    lassign $::gate($def) gx1 gy1 gx2 gy2
    lassign $::ring($def) rx1 ry1 rx2 ry2
    set sx [expr {$gx2 + 0.145}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    if {$orient in {90 270}} {
        frect $name m1 $sx [expr {$gy - 0.115}] [expr {$rx2 - 0.085}] [expr {$gy + 0.115}]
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
proc diode {name} {
    lassign [pin $name d] dx dy
    lassign [pin $name g] gx gy
    via1 $dx $dy [padkind $name d]
    via1 $gx $gy [padkind $name g]
    rect m2 [expr {$dx - 0.14}] $dy [expr {$dx + 0.14}] [expr {$gy + 0.16}]
    rect m2 [expr {$dx - 0.14}] [expr {$gy - 0.16}] [expr {$gx + 0.14}] [expr {$gy + 0.16}]
}

# m1 rail on the guard rings of a row, whose centre line lies 0.265 um
# inside the box of every generated cell
proc rail {ybot x1 x2} {
    set y [expr {$ybot + 0.265}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

# ---- Devices --------------------------------------------------------------

set mp1  [mos pfet_01v8_lvt  8    0.5  sup]
set mp2  [mos pfet_01v8_lvt  2.8  0.75 mid]
set mn2  [mos nfet_01v8      1.4  0.75 mid]
set mn1  [mos nfet_01v8      2    1    sup]
set pclp [mos pfet_01v8      0.42 0.15 sup]
set nclp [mos nfet_01v8      0.42 0.15 sup]
set pinv [mos pfet_01v8      0.84 0.15 sup]
set ninv [mos nfet_01v8      0.42 0.15 sup]
set pdrv [mos pfet_01v8      2    0.15 sup]
set ndrv [mos nfet_01v8      1    0.15 sup]
set mnd  [mos nfet_01v8      2    1    sup]
set msw  [mos nfet_01v8_lvt  4    0.15 mid]
set mv   [mos nfet_01v8_lvt  4    1    mid]
set ms   [mos nfet_01v8      0.42 0.15 rot]
set mm   [mos nfet_01v8      2    4    rot]
set mb   [mos nfet_01v8      1    2    rot]
set rv   [res 0.69 47]

# ---- Floorplan ------------------------------------------------------------
# Rows from the bottom: R8 resistor, R7 IBAND/IBASE receivers and MV,
# R6/R5 band legs (mirror under switch), R4 NMOS sinks, R3 NMOS switches,
# R2 PMOS switches, R1 PMOS sources. Channel Cn lies above row Rn+1 and
# holds m3 tracks, listed from the top.

set channels {
    C0 {PB}
    C1 {NB EN PS}
    C2 {N1 N3 N5 N2 N4}
    C3 {ENB NS NB EN}
    C4 {SUM B3 B2 B1 B0}
    C6 {IBAND SUM IBASE VCTRL}
    C7 {VS}
}
set pitch 0.7
set margin 0.8
set ringmargin 0.45

proc height {defs orient} {
    set h 0
    foreach def $defs {set h [expr {max($h, [lindex [span $def $orient] 1])}]}
    return $h
}

proc channel {name ybot} {
    set nets [dict get $::channels $name]
    set n [llength $nets]
    set edge [expr {$name eq "C2" ? $::ringmargin : $::margin}]
    set i [expr {$n - 1}]
    foreach net $nets {
        set ::track($name,$net) [expr {$ybot + $edge + $i * $::pitch}]
        incr i -1
    }
    if {$name eq "C2"} {
        foreach net {O1 O2 EN} other {N1 N2 N3} {set ::track(C2,$net) $::track(C2,$other)}
    }
    expr {$ybot + 2 * $edge + ($n - 1) * $::pitch}
}

set y 0.0
set row(R8) $y
set y [expr {$y + [height $rv 90]}]
set y [channel C7 $y]
set row(R7) $y
set y [expr {$y + [height [list $mm $mb] 90]}]
set y [expr {max($y, $row(R7) + [height $mv 0])}]
set y [channel C6 $y]
set row(R6) $y
set y [expr {$y + [height $mm 90]}]
set row(R5) $y
set y [expr {$y + [height $ms 90]}]
set y [channel C4 $y]
set row(R4) $y
set y [expr {$y + [height [list $mn1 $mnd $msw $ninv] 0]}]
set y [channel C3 $y]
set row(R3) $y
set y [expr {$y + [height [list $mn2 $nclp $ninv $ndrv] 0]}]
set y [channel C2 $y]
set row(R2) $y
set y [expr {$y + [height [list $mp2 $pclp $pinv $pdrv] 0]}]
set y [channel C1 $y]
set row(R1) $y
set y [expr {$y + [height [list $mp1 $pclp] 0]}]
channel C0 $y

# ---- Output buffer and enable inverter ------------------------------------
# Columns of a flipped PMOS over an NMOS; their gates meet in C2 and their
# drains are joined by an m4 riser.

set wcol [lindex [span $pinv 0] 0]
set xleft 0.0
set columns {
    EN  MENP pinv MENN ninv
    O2  MR3P pdrv MR3N ndrv
    O1  MR2P pinv MR2N ninv
    N5  MR1P pinv MR1N ninv
}
set outputs {EN ENB O2 CLK O1 O2 N5 O1}
set i 0
foreach {in pname pdef nname ndef} $columns {
    set x [expr {$xleft + ($i + 0.5) * $wcol}]
    put $pname [set $pdef] $x $row(R2) v
    put $nname [set $ndef] $x $row(R3) 0
    ground $pname
    ground $nname
    set out [dict get $outputs $in]
    lassign [pin $pname g] gx gp
    lassign [pin $nname g] gx gn
    via1 $gx $gp h
    via1 $gx $gn h
    stub $gx $gp $gn
    hook C2 $in $gx v2
    lassign [lift $pname d] dx dp
    lassign [lift $nname d] dx dn
    riser $dx $dn $dp
    set xout($out) $dx
    set yout($out) [list $dn $dp]
    incr i
}
set xstage [expr {$xleft + $i * $wcol}]

# ENB continues down to C3, O1 and O2 step into C2, EN crosses C1 to C3.
riser $xout(ENB) $track(C3,ENB) [lindex $yout(ENB) 0]
hook C3 ENB $xout(ENB) v3
hook C2 O1 $xout(O1) v3
hook C2 O2 $xout(O2) v3
set xen [expr {$xleft + 0.1}]
riser $xen $track(C3,EN) $track(C1,EN)
foreach chan {C1 C2 C3} {hook $chan EN $xen v3}

# ---- Ring -----------------------------------------------------------------
# Stages in the folded order 1 5 2 4 3. Each column holds one stage and the
# power-down clamp of its output, which is a PMOS for N1, N3 and N5 and an
# NMOS for N2 and N4.

set wp2 [lindex [span $mp2 0] 0]
set wclamp [lindex [span $pclp 0] 0]
set colpitch [expr {$wp2 + $wclamp}]
set order {1 5 2 4 3}
set jog 0.8
foreach k $order {
    set slot [lsearch $order $k]
    set x [expr {$xstage + $wp2 / 2.0 + $slot * $colpitch}]
    put MP1_$k $mp1 $x $row(R1) 0
    put MP2_$k $mp2 $x $row(R2) 0
    put MN2_$k $mn2 $x $row(R3) 0
    put MN1_$k $mn1 $x $row(R4) 0
    ground MP1_$k
    ground MN1_$k

    tie MP1_$k g  C0 PB
    set track(C1,PS$k) $track(C1,PS)
    set track(C3,NS$k) $track(C3,NS)
    tie MP1_$k d  C1 PS$k
    tie MP2_$k s  C1 PS$k
    tie MN2_$k s  C3 NS$k
    tie MN1_$k d  C3 NS$k
    tie MN1_$k g  C3 NB

    # Output and input verticals cross C2 from switch to switch. The output
    # steps 0.8 um away from the input to keep the Miller coupling low.
    set out N$k
    set in N[expr {$k == 1 ? 5 : $k - 1}]
    # Drain vias sit at the channel ends next to C2, which shortens the
    # output vertical by about 1.4 um.
    lassign [pin MP2_$k d] dx dp
    lassign [pin MN2_$k d] dx dn
    lassign $::gate($mp2) - py1 - py2
    lassign $::gate($mn2) - ny1 - ny2
    set dp [expr {$dp - ($py2 - $py1) / 2.0 + 0.35}]
    set dn [expr {$dn + ($ny2 - $ny1) / 2.0 - 0.35}]
    via1 $dx $dp v
    via1 $dx $dn v
    set ox [expr {$dx - $::jog}]
    rect m2 [expr {$ox - 0.14}] [expr {$dp - 0.16}] [expr {$dx + 0.14}] [expr {$dp + 0.16}]
    rect m2 [expr {$ox - 0.14}] [expr {$dn - 0.16}] [expr {$dx + 0.14}] [expr {$dn + 0.16}]
    stub $ox $dp $dn
    hook C2 $out $ox v2
    lassign [pin MP2_$k gb] gx gp
    lassign [pin MN2_$k g] gx gn
    via1 $gx $gp h
    via1 $gx $gn h
    stub $gx $gp $gn
    hook C2 $in $gx v2

    set xc [expr {$x + $wp2 / 2.0 + $wclamp / 2.0}]
    if {$k % 2} {
        put MF$k $pclp $xc $row(R2) 0
        ground MF$k
        tie MF$k d C2 $out
        tie MF$k g C1 EN
    } else {
        put MF$k $nclp $xc $row(R3) v
        ground MF$k
        tie MF$k d C2 $out
        tie MF$k g C3 ENB
    }
}
set xright [expr {$xstage + 5 * $colpitch}]

# ---- Bias -----------------------------------------------------------------
# Summing diode, its copy into NB and the power-down pull-up next to the
# starve sources; NB diode, its pull-down and the enable switch below.

set x [expr {$xright + [lindex [span $mp1 0] 0] / 2.0 + 1.0}]
set x [put MPD $mp1 $x $row(R1) 0]
set x [put MPN $mp1 [expr {$x + [lindex [span $mp1 0] 0] / 2.0}] $row(R1) 0]
put MPU $pclp [expr {$x + $wclamp / 2.0}] $row(R1) v
foreach name {MPD MPN MPU} {ground $name}
diode MPD
tie MPD g C0 PB
tie MPN g C0 PB
tie MPN d C1 NB
tie MPU d C0 PB
tie MPU g C1 EN

set wmnd [lindex [span $mnd 0] 0]
set x [put MND $mnd [expr {$xright + 1.0 + $wmnd / 2.0}] $row(R4) 0]
set x [put MNP $ninv [expr {$x + $wclamp / 2.0}] $row(R4) 0]
put MSW $msw [expr {$x + $wclamp / 2.0}] $row(R4) 0
foreach name {MND MNP} {ground $name}
tie MND g C3 NB
tie MND d C3 NB
tie MNP g C3 ENB
tie MSW g C3 EN
tie MSW s C4 SUM
cap MSW gb
lift MSW d C0 PB

# The NB riser from MNP's drain also joins C3 to C1.
lassign [lift MNP d C1 NB] xnb
hook C3 NB $xnb v3

# ---- Band legs ------------------------------------------------------------
# Switch over unit mirror, both turned so that drains face up. The bits are
# spread symmetrically about the middle leg, and a dummy leg ends each side.

set bits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set wleg [lindex [span $mm 90] 0]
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

# ---- Receivers and V-to-I -------------------------------------------------
# MV, then the IBASE diode and base units, and the five IBAND diode units
# centred under the middle leg. The base units are mirrored about that
# centre, and the ninth diode unit takes the odd place at the far left.

set wmv [lindex [span $mv 0] 0]
set wmb [lindex [span $mb 90] 0]
set x [put MV $mv [expr {$wmv / 2.0}] $row(R7) 0]
tie MV d C6 SUM
tie MV g C6 VCTRL
tie MV s C7 VS

set units {D D M D D M D - - - - - D M D D M D}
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

# ---- Degeneration resistor ------------------------------------------------

lassign $ends($rv) ex1 ey1 ex2 ey2
set yend [expr {$ey2 - 0.085}]
set xrv [expr {[lindex [span $rv 90] 0] / 2.0}]
put RV $rv $xrv $row(R8) 90
lassign $ring($rv) rx1 ry1 rx2 ry2
frect RV m1 -0.3 $yend [expr {$rx2 - 0.085}] [expr {$yend - 0.3}]
lassign [at RV 0 [expr {-$yend}]] x y
via1 $x $y v
stub $x $y $track(C7,VS)
hook C7 VS $x v2

# ---- Tracks ---------------------------------------------------------------
# Ring nodes are drawn to one length, that of the longest hop, so each
# stage sees the same wire. Input tracks run out to the left edge.

proc extent {key} {
    set xs {}
    foreach hook $::hooks($key) {lappend xs [lindex $hook 0]}
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

set ringlength 0
foreach k {1 2 3 4 5} {
    lassign [extent C2,N$k] a b
    set ringlength [expr {max($ringlength, $b - $a)}]
}
foreach key [array names hooks] {
    lassign [split $key ,] chan net
    set y $track($key)
    lassign [extent $key] a b
    if {$net in {B0 B1 B2 B3 VCTRL IBAND IBASE}} {set a [expr {min($a, 0.0)}]}
    if {[string match N? $net] && $chan eq "C2"} {
        if {$net eq "N5"} {set a [expr {$b - $ringlength}]} else {set b [expr {$a + $ringlength}]}
    }
    rect m3 [expr {$a - 0.21}] [expr {$y - 0.17}] [expr {$b + 0.21}] [expr {$y + 0.17}]
    foreach hook $hooks($key) {
        lassign $hook x kind
        if {$kind eq "v2"} {via2 $x $y} else {via3 $x $y}
    }
}

# ---- Supplies -------------------------------------------------------------

set xvdd -1.6
set xvss -0.8
select top cell
set xend [lindex [box values] 2]
foreach {name net} {R1 VDD R2 VDD R3 VSS R4 VSS R5 VSS R6 VSS R7 VSS R8 VSS} {
    set xs [expr {$net eq "VDD" ? $xvdd : $xvss}]
    set y [rail $row($name) [expr {$xs - 0.2}] $xend]
    stack $xs $y h
    lappend rails($net) $y
}
riser $xvdd [tcl::mathfunc::min {*}$rails(VDD)] [tcl::mathfunc::max {*}$rails(VDD)]
riser $xvss [tcl::mathfunc::min {*}$rails(VSS)] [tcl::mathfunc::max {*}$rails(VSS)]

# ---- Ports ----------------------------------------------------------------

proc pinlabel {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name center $layer
}

# Labels in the schematic's port order
set index 1
foreach {name layer x y} [list \
    VCTRL m3 0.0 $track(C6,VCTRL) \
    B0    m3 0.0 $track(C4,B0) \
    B1    m3 0.0 $track(C4,B1) \
    B2    m3 0.0 $track(C4,B2) \
    B3    m3 0.0 $track(C4,B3) \
    IBAND m3 0.0 $track(C6,IBAND) \
    IBASE m3 0.0 $track(C6,IBASE) \
    EN    m4 $xen $track(C2,EN) \
    CLK   m4 $xout(CLK) [expr {([lindex $yout(CLK) 0] + [lindex $yout(CLK) 1]) / 2.0}] \
    VDD   m4 $xvdd [lindex $rails(VDD) 0] \
    VSS   m4 $xvss [lindex $rails(VSS) 0]] {
    pinlabel $name $layer $x $y
    port make $index
    incr index
}

# ---- Output ---------------------------------------------------------------

select top cell
puts "ditlok_vco: [box values] um"
gds write ditlok_vco
quit -noprompt
