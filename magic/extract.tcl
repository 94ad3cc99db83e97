# batch extraction of one standard cell from the kit's GDS: capacitance only, no resistance
# environment: SWBUS_GDS (the kit's GDS), SWBUS_CELL, SWBUS_STEP ("ext" or "spice")
set gds $::env(SWBUS_GDS)
set cell $::env(SWBUS_CELL)
set step $::env(SWBUS_STEP)

if {$step eq "ext"} {
    # the kit's GDS is read as it is; readonly keeps Magic from regenerating its layers
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        puts "swbus: no cell $cell in $gds"
        quit -noprompt
    }
    load $cell
    select top cell
    extract all
    puts "swbus: extracted $cell"
} elseif {$step eq "spice"} {
    # ext2spice reads the .ext file that the first step left in this folder; no layout is loaded,
    # because the magicrc's search path would find the kit's own .mag view of the cell
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o raw.spice $cell
    puts "swbus: wrote raw.spice"
} else {
    puts "swbus: unknown step $step"
}
quit -noprompt
