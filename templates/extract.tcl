# Magic extraction of {{cell}} from the kit's GDS, devices and capacitors only
if {[catch {
    crashbackups stop
    drc off
    gds read "$::env(PDK_ROOT)/{{gds}}"

    # Magic's load of an unknown name makes an empty cell, which extracts cleanly
    if {[cellname list exists {{cell}}] eq 0} {
        error "{{cell}} is not a cell of the kit's GDS"
    }
    load {{cell}}
    select top cell
    expand

    # settings of the sign-off tool's C-only extraction
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o {{output}}
} problem]} {
    puts "Error: $problem"
} else {
    puts "EXTRACTION FINISHED"
}
quit -noprompt
