# Capacitance-only extraction of the bank's GDS, every net named as in the bank schematic.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set layout_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set out_dir [expr {[info exists ::env(PEX_DIR)] ? $::env(PEX_DIR) : "build/pex"}]
file mkdir $out_dir
set layout_dir [file normalize $layout_dir]
crashbackups stop
drc off

if {[catch {
    gds read $layout_dir/bank.gds
    load bank

    # The slices' own port labels would give six nets one name, so only the bank's labels
    # are kept.
    flatten -nolabels -dotoplabels bank_flat
    load bank_flat

    # inner nets, labelled on the metal1 of their first contact
    set file [open $layout_dir/bank_nets.txt]
    foreach line [split [string trim [read $file]] "\n"] {
        lassign $line name x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c metal1
    }
    close $file

    select top cell
    cd $out_dir
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o bank_flat.spice
} problem]} {
    puts "extraction failed: $problem"
    exit 1
}
puts "extraction finished"
quit -noprompt
