# SKY130 tiler

# Magic runs this script with SOURB_PLAN naming the tile plan and SOURB_OUT
# the folder for the .mag and .gds files, which must start empty, so that no
# stale cell is loaded in place of a new one.
set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]
source [file join $here pnp_unit.tcl]
source [file join $here guard_ring.tcl]

# Read the plan
set handle [open $env(SOURB_PLAN)]
set plan [read $handle]
close $handle
regsub -all -line {^\s*#.*$} $plan {} plan
set out $env(SOURB_OUT)
cd $out
drc off

# Draw the unit
set leaves [dict get $plan leaves]
load pnp_unit -silent
pnp_unit::draw [dict get $leaves pnp_unit]
save pnp_unit

# Draw the guard ring around the array, in the array's coordinates
set cell [dict get $plan cell]
set guard {}
if {[dict exists $plan guard_ring]} {
    set guard [dict get $plan guard_ring]
    load guard_ring -silent
    guard_ring::draw {*}[dict get $guard box] [dict get $guard width]
    save guard_ring
}

# Place the units and the ring
load $cell -silent
foreach unit [dict get $plan units] {
    getcell pnp_unit child 0 0 parent [um [dict get $unit x]] [um [dict get $unit y]]
    identify [dict get $unit name]
}
if {$guard ne ""} {
    getcell guard_ring child 0 0 parent 0 0
    identify ring
}

# Paint the wiring
foreach shape [dict get $plan shapes] {
    lassign $shape layer net x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Label the ports
set index 0
foreach port [dict get $plan ports] {
    lassign $port name layer x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [incr index]
}
save $cell

# Write the GDS for the own layout rules
gds write $cell.gds
puts "tiler: wrote $cell with [llength [dict get $plan units]] units"
quit -noprompt
