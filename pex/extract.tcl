crashbackups stop
drc off
set cell $env(PEX_CELL)

if {[catch {
    gds read $env(PEX_GDS)
    if {[cellname list exists $cell] eq 0} { error "the GDS holds no cell $cell" }
    load $cell
    select top cell
    expand

    # capacitance
    extract do local
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o $cell.c.spice

    # wire resistance on every signal net
    # extresist ignore takes one net a call; both supplies stay one node each.
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    extresist ignore VDD
    extresist ignore VSS
    extresist all
    ext2spice extresist on
    ext2spice -o $cell.r.spice
} problem]} {
    puts stderr "pex: $cell: $problem"
    exit 1
}
quit -noprompt
