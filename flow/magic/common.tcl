# Shared by the Magic scripts in flow/magic: error exit, required environment, and loading either Rust view.
# A script sets ::gc_name to its own name, then sources this file.

proc gc_fail {msg} { puts stderr "$::gc_name: $msg"; quit -noprompt; exit 1 }

proc gc_env {args} {
    foreach v $args {
        if {![info exists ::env($v)]} { gc_fail "environment variable $v not set" }
    }
}

# Load the layout $src (a .mag, loaded; or a .gds, read) as top cell $top and select it.
proc gc_load {src top} {
    if {![file exists $src]} { gc_fail "no layout $src" }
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
        if {$magname ne $top} { cellname rename $magname $top }
    }
    if {[cellname list exists $top] == 0} { gc_fail "top cell $top not found in $src" }
    select top cell
}
