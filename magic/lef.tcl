# LEF abstract of one cell

set cell $env(CML_CELL)
set gds $env(CML_GDS)
set out $env(CML_LEF)

# Read the layout with its layers kept
gds readonly true
gds rescale false
gds read $gds
load $cell
select top cell

# Fail when the boundary was not found
if {[catch {property FIXED_BBOX} bbox] || $bbox eq ""} {
    puts stderr "lef.tcl: $cell has no prBoundary"
    exit 1
}

# Set the macro class, site and symmetry
property LEFclass $env(CML_CLASS)
property LEFsite $env(CML_SITE)
property LEFsymmetry $env(CML_SYMMETRY)

# Give each port its direction and use
foreach entry $env(CML_PINS) {
    lassign [split $entry :] name direction use
    set found 0
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        if {[port $index name] eq $name} {
            set found 1
            break
        }
    }
    if {!$found} {
        puts stderr "lef.tcl: $cell has no port $name"
        exit 1
    }
    port $name class $direction
    port $name use $use
}

# Write the abstract with everything else hidden under obstructions
lef write $out -hide
quit -noprompt
