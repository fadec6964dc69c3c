# extract.tcl: device netlist of one GDS cell
#   KAVSIZE_GDS=path/CELL.gds KAVSIZE_CELL=CELL KAVSIZE_EXTRACT_DIR=folder \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# Writes folder/CELL.spice (flat, devices only, one finger a line). Exits 1 on any error.

set status [catch {
    foreach name {KAVSIZE_GDS KAVSIZE_CELL KAVSIZE_EXTRACT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set gds [file normalize $::env(KAVSIZE_GDS)]
    set cell $::env(KAVSIZE_CELL)
    set dir [file normalize $::env(KAVSIZE_EXTRACT_DIR)]
    if {![file isfile $gds]} { error "no GDS file $gds" }
    file mkdir $dir
    cd $dir

    # read the cell
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "no cell $cell in $gds" }
    load $cell

    # flatten a cell with subcells, so that devices across their edges are seen whole
    if {[llength [cellname list children $cell]] > 0} {
        flatten ${cell}_flat
        load ${cell}_flat
        cellname delete $cell
        cellname rename ${cell}_flat $cell
        puts "extract: $cell flattened"
    }

    # extract devices only, every finger on its own line
    select top cell
    extract path $dir
    extract all
    ext2spice lvs
    ext2spice merge none
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice -o [file join $dir $cell.spice]
    if {![file isfile [file join $dir $cell.spice]]} { error "ext2spice wrote no $cell.spice" }
    puts "extract: wrote [file join $dir $cell.spice]"
} err]
if {$status} {
    puts stderr "extract: ERROR: $err"
    exit 1
}
exit 0
