#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cp_lf.tcl -- charge pump and loop filter schematics
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here schgen.tcl]
namespace import ::ditlok::schgen::*

# banner and port column
proc banner {file description} {
    set rule "* [string repeat - 75]"
    set note "* typed out by xschem/gen/cp_lf.tcl; edit that script, not this file"
    text "$rule\n* $file -- $description\n$rule\n$note" -400 -1300 0.35
}

proc ports {pairs} {
    set y -1000
    foreach {kind net} $pairs {
        port $kind $net -400 $y
        incr y 40
    }
}

# ---- Pump core ----------------------------------------------------------------

proc pump_core {folder} {
    set nfet nfet_01v8
    set pfet pfet_01v8

    begin_sheet ditlok_cp_core $folder
    banner ditlok_cp_core.sch "pump mirrors, bias and steering switches"
    ports {
        ipin  UP     ipin  UPB    ipin  DN     ipin  DNB    iopin IREF   iopin OUT
        iopin DUMP   opin  TB     opin  PG     opin  IBAND  opin  IBASE  iopin VDD
        iopin VSS
    }

    text "NMOS reference" 0 -100 0.3
    resistor res_high_po_0p35 RN 0 0 29.2 IREF NG VSS \
        "30 k, 0.15 V from NG up to the\ncascode gate (IREF), sources near 0.23 V"
    mos $nfet MNCR     0  250 20  1    1  NG    IREF  NXR   VSS \
        "cascode, wide so its Vgs sits\n0.15 V below the source devices"
    mos $nfet MNR      0  500 10  10   1  NXR   NG    VSS   VSS \
        "100 um2 for matching, Vov near 0.2 V"

    text "Down source" 400 -100 0.3
    mos $nfet MSDN   400    0 1   0.15 1  OUT   DN    SN    VSS \
        "small switch, little charge to OUT"
    mos $nfet MSDD   700    0 1   0.15 1  DUMP  DNB   SN    VSS \
        "copy of MSDN into the dump node"
    mos $nfet MNCD   400  250 20  1    1  SN    IREF  NXD   VSS \
        "copy of MNCR"
    mos $nfet MND    400  500 10  10   1  NXD   NG    VSS   VSS \
        "copy of MNR, own instance"

    text "PMOS reference leg" 1000 -100 0.3
    mos $nfet MNCP  1000  250 20  1    1  PG    IREF  NXP   VSS \
        "copy of MNCR"
    mos $nfet MNP   1000  500 10  10   1  NXP   NG    VSS   VSS \
        "copy of MNR, own instance"
    mos $pfet MPR   1000 -700 40  4    4  PXR   PG    VDD   VDD \
        "160 um2 for matching, knee near 0.17 V"
    mos $pfet MPCR  1000 -450 40  1    4  PG    VCP   PXR   VDD \
        "cascode, wide for a low knee"

    text "PMOS cascode bias" 1400 -100 0.3
    resistor res_high_po_0p35 RV 1400 -700 80 VDD PXV VSS \
        "80 k at 2.5 uA, sets the PMOS source\nVsd to 0.2 V at every corner"
    mos $pfet MPV   1400 -450 20  1    2  VCP   VCP   PXV   VDD \
        "half of a cascode at half current,\nso Vsg and body bias match MPCU"
    mos $nfet MNV   1400  500 5   10   1  VCP   NG    VSS   VSS \
        "half of MNR, 2.5 uA"

    text "Up source" 1800 -800 0.3
    mos $pfet MPU   1800 -700 40  4    4  PXU   PG    VDD   VDD \
        "copy of MPR, own instance"
    mos $pfet MPCU  1800 -450 40  1    4  SP    VCP   PXU   VDD \
        "copy of MPCR"
    mos $pfet MSUP  1800 -200 2   0.15 1  OUT   UPB   SP    VDD \
        "small switch, little charge to OUT"
    mos $pfet MSUD  2100 -200 2   0.15 1  DUMP  UP    SP    VDD \
        "copy of MSUP into the dump node"

    text "Band and base currents" 2400 -800 0.3
    mos $pfet MPB   2400 -700 40  4    4  PXB   PG    VDD   VDD \
        "copy of MPR"
    mos $pfet MPCB  2400 -450 40  1    4  IBAND VCP   PXB   VDD \
        "cascode, holds 5 uA from 0.3 to 1.1 V"
    mos $pfet MPS   2800 -700 40  4    4  PXS   PG    VDD   VDD \
        "copy of MPR"
    mos $pfet MPCS  2800 -450 40  1    4  IBASE VCP   PXS   VDD \
        "cascode, holds 5 uA from 0.3 to 1.1 V"

    text "Buffer tail bias" 3200 -800 0.3
    mos $pfet MPT   3200 -700 20  4    2  PXT   PG    VDD   VDD \
        "half of MPR, 2.5 uA"
    mos $pfet MPCT  3200 -450 20  1    2  TB    VCP   PXT   VDD \
        "half of MPCR"
    mos $nfet MNTB  3200  250 10  4    1  TB    TB    VSS   VSS \
        "one sixth of the tail device, 2.5 uA"

    write_sheet

    symbol $folder ditlok_cp_core {
        {UP    in    left}
        {UPB   in    left}
        {DN    in    left}
        {DNB   in    left}
        {IREF  inout left}
        {OUT   inout right}
        {DUMP  inout right}
        {TB    out   right}
        {PG    out   right}
        {IBAND out   right}
        {IBASE out   right}
        {VDD   inout left}
        {VSS   inout left}
    }
}

# ---- Dump buffer --------------------------------------------------------------

proc dump_buffer {folder} {
    set nfet_lvt nfet_01v8_lvt
    set pfet_lvt pfet_01v8_lvt

    begin_sheet ditlok_cp_buf $folder
    banner ditlok_cp_buf.sch "unity-gain buffer for the dump node"
    ports {
        ipin  INP    ipin  INN    iopin OUT    ipin  TB     ipin  PG     iopin VDD
        iopin VSS
    }

    text "NMOS input half" 0 -600 0.3
    mos $pfet_lvt  ML1    0 -400 16  2    2  BL    BL    VDD   VDD \
        "LVT keeps BL high at ss, small so the\nmirror pole sits well above the unity gain"
    mos $pfet_lvt  ML2  400 -400 16  2    2  OUT   BL    VDD   VDD \
        "copy of ML1"
    mos $nfet_lvt  MI1    0 -100 60  3    6  BL    INP   TAIL  VSS \
        "LVT and wide, works down to 0.55 V at ss,\nL 3 um for gain"
    mos $nfet_lvt  MI2  400 -100 60  3    6  OUT   INN   TAIL  VSS \
        "copy of MI1, own instance"
    mos nfet_01v8  MT   200  200 80  4    8  TAIL  TB    VSS   VSS \
        "20 uA, eight times the TB diode"

    text "PMOS input half" 1000 -600 0.3
    mos pfet_01v8  MTP 1200 -400 160 4    16 PTAIL PG    VDD   VDD \
        "20 uA, four times the pump's source"
    mos $pfet_lvt  MIP1 1000 -100 20  2    2  BN    INP   PTAIL VDD \
        "LVT, works up to 1.0 V at ss, so the\ntwo halves overlap over the window"
    mos $pfet_lvt  MIP2 1400 -100 20  2    2  OUT   INN   PTAIL VDD \
        "copy of MIP1, own instance"
    mos $nfet_lvt  MLN1 1000  200 8   2    1  BN    BN    VSS   VSS \
        "LVT mirror, pole well above the unity gain"
    mos $nfet_lvt  MLN2 1400  200 8   2    1  OUT   BN    VSS   VSS \
        "copy of MLN1"

    mim_capacitor  CC   1800 -100 27  27         OUT   VSS \
        "1.5 pF, phase margin near 70 degrees\nwith the lightest load"
    write_sheet

    symbol $folder ditlok_cp_buf {
        {INP   in    left}
        {INN   in    left}
        {OUT   inout right}
        {TB    in    left}
        {PG    in    left}
        {VDD   inout left}
        {VSS   inout left}
    }
}

# ---- Charge pump --------------------------------------------------------------

proc charge_pump {folder} {
    begin_sheet ditlok_cp $folder
    banner ditlok_cp.sch "current-steering charge pump with dump buffer"
    ports {
        ipin  UP     ipin  UPB    ipin  DN     ipin  DNB    iopin IREF   iopin OUT
        opin  VTRK   ipin  VFB    opin  IBAND  opin  IBASE  iopin VDD    iopin VSS
    }

    # core and buffer
    instance ditlok_cp_core xcore 0 0 {
        UP    UP     UPB   UPB    DN    DN     DNB   DNB    IREF  IREF   OUT   OUT
        DUMP  VTRK   TB    TB     PG    PG     IBAND IBAND  IBASE IBASE  VDD   VDD
        VSS   VSS
    }
    instance ditlok_cp_buf xbuf 500 0 {
        INP   OUT    INN   VFB    OUT   VTRK   TB    TB     PG    PG     VDD   VDD
        VSS   VSS
    }
    text "The buffer holds the dump node at OUT, so the steering\nnodes see no step\
        when a pulse starts or ends." -400 250 0.2
    text "VFB is tied to VTRK one level up, so that a testbench can\nopen the\
        buffer's loop in the drawn cell." -400 330 0.2
    write_sheet
}

# ---- Loop filter --------------------------------------------------------------

proc loop_filter {folder} {
    set nfet_lvt nfet_01v8_lvt
    set pfet_lvt pfet_01v8_lvt

    begin_sheet ditlok_lf $folder
    banner ditlok_lf.sch "loop filter with T-switch hold"
    ports {
        iopin VCTRL  ipin  VCAL   ipin  VTRK   ipin  CAL    ipin  CALB   iopin VDD
        iopin VSS
    }

    text "Filter" 0 -100 0.3
    resistor res_high_po_0p69 R1 0 0 90.4 VCTRL NC1 VSS \
        "43 k at typical, zero near 82 kHz,\nIp R1 near 0.22 V"
    mim_capacitor C1A   300 0 74.85 74.85 NC1   VSS \
        "C1 is four 11.25 pF plates,\n45 pF in all"
    mim_capacitor C1B   550 0 74.85 74.85 NC1   VSS \
        "quarter of C1"
    mim_capacitor C1C   800 0 74.85 74.85 NC1   VSS \
        "quarter of C1"
    mim_capacitor C1D  1050 0 74.85 74.85 NC1   VSS \
        "quarter of C1"
    mim_capacitor C2   1400 0 43.2  43.2  VCTRL VSS \
        "3.7 pF, C1/12, phase peak of 59 degrees"

    text "T-switch VCAL to VCTRL" 0 350 0.3
    mos $nfet_lvt MNA1     0  500 40   0.15 10 VCAL  CAL   MA    VSS \
        "40 um LVT, T-switch near 0.5 k at ss\nand 0.8 V, settles 50 pF well in 250 ns"
    mos $pfet_lvt MPA1   400  500 32   0.35 8  VCAL  CALB  MA    VDD \
        "32 um LVT, carries the slew\ndown from 1.15 V"
    mos $nfet_lvt MNA2   800  500 40   0.15 10 MA    CAL   VCTRL VSS \
        "copy of MNA1"
    mos $pfet_lvt MPA2  1200  500 32   0.35 8  MA    CALB  VCTRL VDD \
        "copy of MPA1"
    mos $nfet_lvt MNAT  1600  500 0.42 0.15 1  MA    CALB  VTRK  VSS \
        "smallest LVT with a model, ties the\nmiddle node to VTRK while open"
    mos $pfet_lvt MPAT  2000  500 0.42 0.35 1  MA    CAL   VTRK  VDD \
        "smallest LVT"

    text "T-switch VCAL to NC1" 0 850 0.3
    mos $nfet_lvt MNB1     0 1000 40   0.15 10 VCAL  CAL   MB    VSS \
        "copy of MNA1"
    mos $pfet_lvt MPB1   400 1000 32   0.35 8  VCAL  CALB  MB    VDD \
        "copy of MPA1"
    mos $nfet_lvt MNB2   800 1000 40   0.15 10 MB    CAL   NC1   VSS \
        "copy of MNA1"
    mos $pfet_lvt MPB2  1200 1000 32   0.35 8  MB    CALB  NC1   VDD \
        "copy of MPA1"
    mos $nfet_lvt MNBT  1600 1000 0.42 0.15 1  MB    CALB  VTRK  VSS \
        "copy of MNAT"
    mos $pfet_lvt MPBT  2000 1000 0.42 0.35 1  MB    CAL   VTRK  VDD \
        "copy of MPAT"

    text "Wire loads" 1800 -100 0.3
    wire_load CW1 1800 0 50f VTRK  VSS
    wire_load CW2 2000 0 50f VCAL  VSS
    wire_load CW3 2200 0 30f VCTRL VSS
    write_sheet
}

# ---- Run ----------------------------------------------------------------------

# output folder
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh cp_lf.tcl ?OUTDIR?"
    exit 2
}
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file dirname $here]}]

# The core and buffer symbols must exist before the pump sheet, which reads
# their pins back.
if {[catch {
    pump_core   $folder
    dump_buffer $folder
    charge_pump $folder
    loop_filter $folder
} message]} {
    puts stderr "cp_lf.tcl: $message"
    exit 1
}
