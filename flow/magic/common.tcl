# Shared by the Magic scripts in flow/magic: error exit, required environment, and loading either Rust view.
# A script sets ::gc_name to its own name, then sources this file.

# exit 1 (Magic's `quit` would exit 0): a caller that checks the exit status sees the failure
proc gc_fail {msg} { puts stderr "$::gc_name: $msg"; exit 1 }

proc gc_env {args} {
    foreach v $args {
        if {![info exists ::env($v)]} { gc_fail "environment variable $v not set" }
    }
}

# Magic takes a .mag it cannot find or read (a subcell's too) as a new empty cell, with a warning only: after the
# hierarchy under the top cell is expanded, every cell of it must come from a whole .mag file (first line "magic",
# an "<< end >>" line).
proc gc_check_mags {src} {
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        set fp [cellname list filepath $c]
        set mag ""
        foreach f [list $fp $fp.mag [file join $fp $c.mag]] { if {[file isfile $f]} { set mag $f; break } }
        if {$mag eq ""} { gc_fail "cell $c of $src: no .mag file ($fp)" }
        set fh [open $mag r]
        set text [read $fh]
        close $fh
        if {[lindex [split $text "\n"] 0] ne "magic" || [string first "<< end >>" $text] < 0} {
            gc_fail "cell $c of $src: $mag is not a whole .mag file"
        }
    }
}

# The selected top cell must hold something: Magic gives an empty cell the box 0 0 1 1.
proc gc_check_nonempty {src} {
    set bb [box values]
    if {[llength $bb] != 4 || ([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) <= 1} {
        gc_fail "top cell of $src is empty (box '$bb')"
    }
}

# Load the layout $src (a .mag, loaded; or a .gds, read) as top cell $top and select it.
proc gc_load {src top} {
    if {![file isfile $src]} { gc_fail "no layout $src" }
    if {[file extension $src] eq ".gds"} {
        gds readonly false
        gds read $src
        if {[lsearch -exact [cellname list allcells] $top] < 0} { gc_fail "no cell $top in $src" }
        load $top -dereference
    } else {
        # a .mag is one cell: its name is the file's name
        addpath [file dirname $src]
        set magname [file rootname [file tail $src]]
        load $magname -dereference
        select top cell
        expand
        gc_check_mags $src
        if {$magname ne $top} { cellname rename $magname $top }
    }
    if {[cellname list exists $top] == 0} { gc_fail "top cell $top not found in $src" }
    select top cell
    gc_check_nonempty $src
}
