# ---------------------------------------------------------------------------
# schematics.test -- cases for the generated schematics
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem gen schgen.tcl]


set generated_pfd_div8 {
    ditlok_div8.sch ditlok_div8_tspc_clr.sch ditlok_div8_tspc_clr.sym ditlok_div8_tspc_set.sch
    ditlok_div8_tspc_set.sym ditlok_pfd.sch ditlok_pfd_dff.sch ditlok_pfd_dff.sym
    ditlok_pfd_out.sch ditlok_pfd_out.sym
}

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

# files written and those unlike xschem
proc compare_generated {script folder} {
    global root
    exec tclsh [file join $root xschem gen $script] $folder
    set written [lsort [glob -directory $folder -tails *]]
    set differing {}
    foreach name $written {
        set committed [file join $root xschem $name]
        if {![file exists $committed]
                || [read_bytes [file join $folder $name]] ne [read_bytes $committed]} {
            lappend differing $name
        }
    }
    return [list $written $differing]
}

# ---- Generated files ----------------------------------------------------------

test schematics-3 {every PFD and divider file equals the one in xschem} -setup {
    set folder [makeDirectory pfd_div8]
} -body {
    compare_generated pfd_div8.tcl $folder
} -cleanup {
    removeDirectory pfd_div8
} -result [list [lsort $generated_pfd_div8] {}]

# ---- Symbols --------------------------------------------------------------------

test schematics-2 {a missing symbol file fails with its name} -setup {
    set folder [makeDirectory nosymbol]
} -body {
    ::ditlok::schgen::begin_sheet probe $folder
    ::ditlok::schgen::place made_up/no_such_cell.sym 0 0 name=x1 {}
} -cleanup {
    removeDirectory nosymbol
} -returnCodes error -match glob -result {schgen: no symbol file made_up/no_such_cell.sym in *}

cleanupTests
