# ---------------------------------------------------------------------------
# schematics.test -- cases for the generated pump and filter schematics
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem gen schgen.tcl]


set generated {
    ditlok_cp.sch ditlok_cp_buf.sch ditlok_cp_buf.sym ditlok_cp_core.sch ditlok_cp_core.sym
    ditlok_lf.sch
}

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

# ---- Generated files ----------------------------------------------------------

test schematics-1 {every generated file equals the one in xschem} -setup {
    set folder [makeDirectory schematics]
} -body {
    exec tclsh [file join $root xschem gen cp_lf.tcl] $folder
    set written [lsort [glob -directory $folder -tails *]]
    set differing {}
    foreach name $written {
        set committed [file join $root xschem $name]
        if {![file exists $committed]
                || [read_bytes [file join $folder $name]] ne [read_bytes $committed]} {
            lappend differing $name
        }
    }
    list $written $differing
} -cleanup {
    removeDirectory schematics
} -result [list [lsort $generated] {}]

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
