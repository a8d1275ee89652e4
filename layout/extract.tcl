# The project's extraction of the flattened top cell, in two passes (EXTRACT_PASS):
#   c   without resistance: the net-to-net and net-to-substrate capacitance, written to vga.c.spice
#   rc  with Magic's resistance extraction, with the extresist settings that signoff uses for
#       analog cells: every piece of every net, the resistors between them and each device on its
#       own pieces, written to vga.rc.spice, and the pieces' area capacitance in vga.res.ext
# The reduction (alegainsizer reduce) joins the two. extresist counts the coupling capacitance
# twice, so the capacitance comes from the first pass only.
# Run in build/extract/c or build/extract/rc beside build/extract/vga.flat.gds (make extract)
crashbackups stop
if {[catch {
    set pass $::env(EXTRACT_PASS)
    if {$pass ne "c" && $pass ne "rc"} { error "EXTRACT_PASS is $pass, not c or rc" }
    drc off
    gds read ../vga.flat.gds
    if {[cellname list exists "vga"] eq 0} { error {vga.flat.gds holds no cell vga} }
    load vga
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$pass eq "c"} {
        extract no resistance
        extract do aliases
        extract all
        ext2spice -o vga.c.spice
    } else {
        extresist simplify off
        port makeall
        extract all
        extresist threshold 0
        extresist tolerance 1e-6
        # Magic crashes in extresist on ports that a layout shorts (a fault's VDD to PBIAS), so those
        # nets, listed by the c pass, keep no wire resistance
        if {[info exists ::env(EXTRACT_IGNORE)]} {
            foreach net $::env(EXTRACT_IGNORE) { extresist ignore $net }
        }
        extresist all
        ext2spice extresist on
        ext2spice -o vga.rc.spice
    }
} problem]} {
    puts "extract: $problem"
    exit 1
}
puts "extract: pass $pass finished"
quit -noprompt
