# ---------------------------------------------------------------------------
# ditlok_cp.tcl -- charge pump and dump buffer layout
# ---------------------------------------------------------------------------

load ditlok_cp

set pitch 0.5
set gap   0.4
set left  16.5
set y     0.0

# ---- Drawing ----------------------------------------------------------------

proc corner {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Tracks are horizontal metal2 at fixed heights, one per net and channel.
proc channel {name nets} {
    global track y pitch
    foreach net $nets {
        set y [expr {$y + $pitch}]
        set track($name,$net) $y
    }
    set y [expr {$y + $pitch}]
}

proc stub {x from channel net} {
    global stubs
    lappend stubs [list $x $from $channel $net]
}

proc spine {x net channels} {
    global spines
    lappend spines [list $x $net $channels]
}

# ---- Devices ----------------------------------------------------------------

# The kit draws the gate contact on one side only, which moves the channel
# 0.155 um (nfet) or 0.18 um (pfet) away from it, so the offsets are kept here.
proc device {name type w l x bottom gate ring} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params topc [expr {$gate eq "up"}]
    dict set params botc [expr {$gate eq "down"}]
    dict set params viagl [expr {$ring ? 100 : 0}]
    dict set params viagr [expr {$ring ? 100 : 0}]
    corner $x $bottom
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
}

# A row is placed from left to right with abutting guard rings. Every unit
# is one finger; its gate goes to the gate channel and both diffusion strips
# to the channel on the other side. Dummies also tie the ring to the rail.
proc row {type w l gate sd_channel gate_channel rail units} {
    global y gap left serial
    set parsed {}
    set height 0
    foreach unit $units {
        if {$unit eq "-"} {set unit [list - $rail $rail $rail]}
        if {[llength $unit] == 4} {lappend unit $type $w $l}
        lappend parsed $unit
        lassign $unit name g a b utype uw ul
        set height [expr {max($height, $uw + ([string match p* $utype] ? 1.31 : 1.26))}]
    }

    set bottom [expr {$y + $gap}]
    set s [expr {$gate eq "up" ? 1 : -1}]
    set x $left
    set last {}
    foreach unit $parsed {
        lassign $unit name g a b utype uw ul
        set pmos [string match p* $utype]

        # Rings of unequal height would put their contacts too close.
        if {$last ne {} && $last ne [list $utype $uw]} {
            set x [expr {$x + 1.0}]
        }
        set last [list $utype $uw]
        set hh [expr {$uw / 2.0 + ($pmos ? 0.655 : 0.63)}]
        set hw [expr {$ul / 2.0 + 0.715}]
        set ll [expr {$gate eq "up" ? $bottom : $bottom + $height - 2 * $hh}]
        set dummy [expr {$name eq "-"}]
        device [string map {- D} $name]_[incr serial] $utype $uw $ul $x $ll $gate $dummy

        set cx [expr {$x + $hw}]
        set cy [expr {$ll + $hh - $s * ($pmos ? 0.18 : 0.155)}]
        set bar [expr {$cy + $s * ($uw / 2.0 + ($pmos ? 0.32 : 0.275))}]
        stub $cx $bar $gate_channel $g
        stub [expr {$cx - $ul / 2.0 - 0.145}] $cy $sd_channel $a
        stub [expr {$cx + $ul / 2.0 + 0.145}] $cy $sd_channel $b
        if {$dummy} {
            stub $x $cy $sd_channel $rail
            stub [expr {$x + 2 * $hw}] $cy $sd_channel $rail
        }
        set x [expr {$x + 2 * $hw}]
    }

    # one well for the row, across the gaps
    if {[string match p* $type]} {
        rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] \
            [expr {$x + 0.265}] [expr {$bottom + $height + 0.265}]
    }
    set y [expr {$bottom + $height + $gap}]
}

# Snake resistor with both ends at the bottom and its ring tied at the top
proc resistor {name l segments x channel ends ring_channel} {
    global y gap
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $l
    dict set params nx $segments
    dict set params snake 1
    dict set params viagt 100
    set hw [expr {$segments * 0.415 + 0.325}]
    set hh [expr {$l / 2.0 + 0.565}]
    set bottom [expr {$y + $gap}]
    corner $x $bottom
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params

    set cx [expr {$x + $hw}]
    set cy [expr {$bottom + $hh}]
    set end [expr {($segments * 0.83 - 0.48) / 2.0 - 0.175}]
    set foot [expr {$cy - $l / 2.0 + 0.4}]
    foreach dx [list -$end $end] net $ends {
        via mcon [expr {$cx + $dx}] $foot 0.23 0.29
        stub [expr {$cx + $dx}] $foot $channel $net
    }
    stub $cx [expr {$cy + $hh}] $ring_channel VSS
}

# A net that both rows of a channel reach has one track on each side,
# joined left of the rows, so that stubs from above and below never cross.
proc jumper {x net low high} {
    global jumpers
    lappend jumpers [list $x $net $low $high]
}

# ---- Floorplan, bottom to top -----------------------------------------------

# NMOS mirror and its cascodes
channel G8  {VSS NG}
row nfet_01v8 5 10 down A1 G8 VSS {
    -  {MNR NG NXR VSS} {MND NG NXD VSS} {MNP NG NXP VSS} {MNV NG VCP VSS}
    {MNP NG NXP VSS} {MND NG NXD VSS} {MNR NG NXR VSS} -
}
channel A1  {VSS NXR NXD NXP VCP}
channel A2  {VSS NXR NXD NXP NG SN PG IREF VDD PXV}
set band $y
row nfet_01v8 10 1 up A2 G6 VSS {
    -  {MNCR IREF NG NXR} {MNCD IREF SN NXD} {MNCP IREF PG NXP}
    {MNCP IREF PG NXP} {MNCD IREF SN NXD} {MNCR IREF NG NXR} -
}
set top $y
set y $band
resistor RN 8.155 4 [expr {$left + 22}] A2 {NG IREF} G6
resistor RV 10.41 8 [expr {$left + 30}] A2 {VDD PXV} G6
set y $top
channel G6  {VSS IREF}
channel G7  {VSS TB DNB DN}

# Buffer tail, its diode and the down switches
row nfet_01v8 10 4 down N1 G7 VSS {
    -  {MT TB TAIL VSS} {MT TB TAIL VSS} {MT TB TAIL VSS} {MT TB TAIL VSS}
    {MNTB TB TB VSS}
    {MT TB TAIL VSS} {MT TB TAIL VSS} {MT TB TAIL VSS} {MT TB TAIL VSS} -
    {MSDD DNB VTRK SN nfet_01v8 1 0.15} {MSDN DN SN OUT nfet_01v8 1 0.15}
    {- VSS VSS VSS nfet_01v8 1 0.15}
}
channel N1  {VSS TAIL TB VTRK SN OUT}
channel N2  {VSS TAIL VTRK BL BN}

# Buffer NMOS inputs and mirror
set band $y
row nfet_01v8_lvt 10 3 up N2 G4 VSS {
    -  {MI1 OUT BL TAIL} {MI2 VFB VTRK TAIL} {MI2 VFB VTRK TAIL} {MI1 OUT BL TAIL}
    {MI1 OUT BL TAIL} {MI2 VFB VTRK TAIL} {MI2 VFB VTRK TAIL} {MI1 OUT BL TAIL}
    {MI1 OUT BL TAIL} {MI2 VFB VTRK TAIL} {MI2 VFB VTRK TAIL} {MI1 OUT BL TAIL}
    -  {MLN1 BN BN VSS nfet_01v8_lvt 8 2} {MLN2 BN VTRK VSS nfet_01v8_lvt 8 2}
    {- VSS VSS VSS nfet_01v8_lvt 8 2}
}
channel G4  {VSS BN OUT VTRK VFB}
channel G5  {VDD OUT VFB BL}

# Buffer PMOS inputs and mirror
row pfet_01v8_lvt 8 2 down P3 G5 VDD {
    -  {ML1 BL BL VDD} {ML2 BL VTRK VDD} {ML2 BL VTRK VDD} {ML1 BL BL VDD}
    {- VDD VDD VDD pfet_01v8_lvt 10 2}
    {MIP1 OUT BN PTAIL pfet_01v8_lvt 10 2} {MIP2 VFB VTRK PTAIL pfet_01v8_lvt 10 2}
    {MIP2 VFB VTRK PTAIL pfet_01v8_lvt 10 2} {MIP1 OUT BN PTAIL pfet_01v8_lvt 10 2}
    {- VDD VDD VDD pfet_01v8_lvt 10 2}
}
set capacitor [expr {($band + $y) / 2.0}]
channel P3  {VDD BL VTRK BN PTAIL}
channel P4  {VDD PTAIL VTRK SP OUT}

# Buffer PMOS tail and the up switches
row pfet_01v8 10 4 up P4 G2 VDD {
    -  {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD}
    {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD}
    {- VDD VDD VDD pfet_01v8 2 0.15}
    {MSUD UP VTRK SP pfet_01v8 2 0.15} {MSUP UPB SP OUT pfet_01v8 2 0.15}
    {- VDD VDD VDD pfet_01v8 2 0.15}
    {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD}
    {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} {MTP PG PTAIL VDD} -
}
channel G2  {VDD PG UP UPB}
channel G3  {VDD VCP}

# PMOS cascodes and the VCP replica
row pfet_01v8 10 1 down B1 G3 VDD {
    -  {MPV VCP VCP PXV}
    {MPCR VCP PG PXR} {MPCU VCP SP PXU} {MPCB VCP IBAND PXB} {MPCS VCP IBASE PXS}
    {MPCT VCP TB PXT} {MPCS VCP IBASE PXS} {MPCB VCP IBAND PXB} {MPCU VCP SP PXU}
    {MPCR VCP PG PXR} {MPCR VCP PG PXR} {MPCU VCP SP PXU} {MPCB VCP IBAND PXB}
    {MPCS VCP IBASE PXS} {MPCT VCP TB PXT} {MPCS VCP IBASE PXS} {MPCB VCP IBAND PXB}
    {MPCU VCP SP PXU} {MPCR VCP PG PXR}
    {MPV VCP VCP PXV} -
}
channel B1  {VDD PXR PXU PXB PXS PXT PXV PG SP IBAND IBASE TB VCP}
channel B2  {VDD PXR PXU PXB PXS PXT}

# PMOS mirror
row pfet_01v8 10 4 up B2 G1 VDD {
    -  {MPR PG PXR VDD} {MPU PG PXU VDD} {MPB PG PXB VDD} {MPS PG PXS VDD}
    {MPT PG PXT VDD} {MPS PG PXS VDD} {MPB PG PXB VDD} {MPU PG PXU VDD}
    {MPR PG PXR VDD} {MPR PG PXR VDD} {MPU PG PXU VDD} {MPB PG PXB VDD}
    {MPS PG PXS VDD} {MPT PG PXT VDD} {MPS PG PXS VDD} {MPB PG PXB VDD}
    {MPU PG PXU VDD} {MPR PG PXR VDD} -
}
channel G1  {VDD PG}

jumper 12.0 NXR  A1 A2
jumper 12.8 NXD  A1 A2
jumper 13.6 NXP  A1 A2
jumper 12.0 TAIL N1 N2
jumper 12.0 PTAIL P3 P4
jumper 12.0 PXR  B1 B2
jumper 12.8 PXU  B1 B2
jumper 13.6 PXB  B1 B2
jumper 14.4 PXS  B1 B2
jumper 15.2 PXT  B1 B2

# ---- Buffer capacitor -------------------------------------------------------

# The plate sits right of the buffer rows. Its top plate leaves on metal4
# and drops to the VTRK track left of the bottom plate.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 27
dict set params l 27
set plate [expr {$left + 75}]
corner $plate [expr {$capacitor - 13.7}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC {*}$params

set drop [expr {$plate - 1.6}]
set top_y $track(G4,VTRK)
rect m4 [expr {$drop - 0.3}] [expr {$top_y - 0.3}] [expr {$plate + 2.0}] [expr {$top_y + 0.3}]
via via3 $drop $top_y 0.4
via via2 $drop $top_y 0.4
via m3 $drop $top_y 0.5
lappend span(G4,VTRK) $drop
set bottom_y $track(G4,VSS)
lappend span(G4,VSS) $drop
rect m3 [expr {$drop - 0.2}] [expr {$bottom_y - 0.2}] [expr {$plate + 1.0}] [expr {$bottom_y + 0.2}]
via via2 $drop $bottom_y 0.4

# ---- Stubs, tracks and spines -----------------------------------------------

foreach item $stubs {
    lassign $item x from channel net
    set to $track($channel,$net)
    set dir [expr {$to > $from ? 1 : -1}]
    if {$from != $to} {
        rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$to + $dir * 0.13}]
    }
    via via1 $x $to 0.26 0.32
    lappend span($channel,$net) $x
}

spine  0.5 VSS  {G8 A1 A2 G6 G7 N1 N2 G4}
spine  1.3 VDD  {A2 G5 P3 P4 G2 G3 B1 B2 G1}
spine  2.1 NG   {G8 A2}
spine  2.9 IREF {A2 G6}
spine  3.7 PXV  {A2 B1}
spine  4.5 VCP  {A1 G3 B1}
spine  5.3 PG   {A2 G2 B1 G1}
spine  6.1 SN   {A2 N1}
spine  6.9 TB   {G7 N1 B1}
spine  7.7 VTRK {N1 N2 G4 P3 P4}
spine  8.5 OUT  {N1 G4 G5 P4}
spine  9.3 BL   {N2 G5 P3}
spine 10.1 BN   {N2 G4 P3}
spine 10.9 SP   {P4 B1}
spine 11.7 VFB  {G4 G5}
foreach item $spines {
    lassign $item x net channels
    set ys {}
    foreach channel $channels {
        lappend ys $track($channel,$net)
        lappend span($channel,$net) $x
        via via2 $x $track($channel,$net) 0.4
    }
    rect m3 [expr {$x - 0.2}] [::tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [::tcl::mathfunc::max {*}$ys]
}

foreach item $jumpers {
    lassign $item x net low high
    via via2 $x $track($low,$net) 0.4
    via via2 $x $track($high,$net) 0.4
    lappend span($low,$net) $x
    lappend span($high,$net) $x
    rect m3 [expr {$x - 0.2}] $track($low,$net) [expr {$x + 0.2}] $track($high,$net)
}

# ---- Ports ------------------------------------------------------------------

foreach {net channel} {
    UP G2  UPB G2  DN G7  DNB G7  IREF G6  OUT N1  VTRK N1  VFB G4
    IBAND B1  IBASE B1  VDD G1  VSS G8
} {
    lappend span($channel,$net) 0.0
    set yt $track($channel,$net)
    box 0 [format %.3fum [expr {$yt - 0.15}]] 0.3um [format %.3fum [expr {$yt + 0.15}]]
    label $net c m2
    port make
}

foreach key [array names span] {
    set xs $span($key)
    set yt $track($key)
    rect m2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - 0.15}] \
        [expr {[::tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + 0.15}]
}

gds write ditlok_cp
quit -noprompt
