# Magic batch script, run from build/layout by `make layout`: writes cistemp_pgacap.gds

# As in the DEM array, the top cell is loaded first and every unit is placed by its origin.
load cistemp_pgacap
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.7 l 15.7 nx 1 ny 1 ccov 20]
set fixed [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9.8 l 9.8 nx 1 ny 1 ccov 20]

# PLACEMENT
# Core of 9 columns by 7 rows, listed from the top row. Every kind has its centroid at the centre
# unit: O alone, the three G, the seven F and the four L each sum to zero in both directions, so the 48 S do.
# S C1 (SENSE), F COFF (OFFD), O C2 fixed (OUT), G C2 switched (G12), L VG load (VGL)
set plan {
    {L S S S S F S S L}
    {S S S S F S S S S}
    {S S S G S G S S S}
    {S F S S O S S F S}
    {S S F S S S F S S}
    {S S S S G S S S S}
    {L S S F S S S S L}
}
array set net {S SENSE F OFFD O OUT G G12 L VGL}

# The unit from the generator: m3 plate +-8.78 by +-8.05, capm from -8.58 to 7.12 and +-7.85,
# top plate's m4 contact strip from -2.265 to 0.805, bottom plate's m4 strip from 8.28 to 8.76.
# The pitch keeps every unrelated m3 1.34 um from a capm (capm.11), tabs included.
# The contacts cover 20 % of the top plate because Magic takes m4 over the m3 plate as coupling
# although the capm lies between them: 23 fF a unit with the full pad, 7.7 fF with the strip.
set pitch_x 19.0
set pitch_y 18.0
set pad_x -0.73

# Track of each bottom-plate net under a column, from the column's centre. None lies under the VG strap.
array set track {SENSE -6.0 OFFD -3.5 G12 1.5 OUT 3.5}

# VGL floats at gain 48, so whatever couples into it reaches VG through the 2 pF load. Its plates are
# joined on m2 under the dummy ring instead, clear of every other net.
set vgl_x 92.0

# Buses below the dummy ring, from the top; OUT goes on down to the OUT load
set bus_top -81.8
set bus_pitch 1.4
set buses {SENSE OFFD G12}
set out_y -87.2
set load_y -96.9

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via2 {x y} { square m2 $x $y 0.2; square m3 $x $y 0.2; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.3; square m4 $x $y 0.3; square via3 $x $y 0.16 }
proc via4 {x y} { square m4 $x $y 0.59; square m5 $x $y 0.8; square via4 $x $y 0.59 }
proc place {name x y} {
    global unit
    getcell $unit child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
proc label_port {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# CORE
# Each unit's plate reaches its net's m2 track through a tab below it, outside the capm.
set count(S) 0; set count(F) 0; set count(O) 0; set count(G) 0; set count(L) 0
array set instance {S C1 F C3 O C2 G C2 L C4}
array set first {S 0 F 0 O 0 G 1 L 0}
for {set row 0} {$row < 7} {incr row} {
    set j [expr {3 - $row}]
    set y [expr {$j * $pitch_y}]
    for {set i -4} {$i <= 4} {incr i} {
        set kind [lindex $plan $row [expr {$i + 4}]]
        set x [expr {$i * $pitch_x}]
        place $instance($kind)_[expr {$first($kind) + $count($kind)}] $x $y
        incr count($kind)

        set name $net($kind)
        if {$name eq "VGL"} {
            set tx [expr {$x + ($i > 0 ? 5.5 : -7.5)}]
            rect m2 $tx [expr {$y - 8.5}] [expr {$i > 0 ? $vgl_x : -$vgl_x}] [expr {$y - 8.1}]
        } else {
            set tx [expr {$x + $track($name)}]
            if {![info exists top($i,$name)]} { set top($i,$name) [expr {$y - 8.3}] }
        }
        rect m3 [expr {$tx - 0.3}] [expr {$y - 8.55}] [expr {$tx + 0.3}] [expr {$y - 8.0}]
        via2 $tx [expr {$y - 8.3}]

        via4 [expr {$x + $pad_x}] $y
    }
}

# VIRTUAL GROUND
# One m5 strap a column, joined above the top row and brought out over the top dummy row.
set vg_bus [expr {3 * $pitch_y + $pitch_y / 2}]
set edge_top [expr {4 * $pitch_y + 9.0}]
for {set i -4} {$i <= 4} {incr i} {
    set x [expr {$i * $pitch_x + $pad_x}]
    rect m5 [expr {$x - 0.8}] [expr {-3 * $pitch_y - 0.8}] [expr {$x + 0.8}] [expr {$vg_bus + 0.8}]
}
rect m5 [expr {-4 * $pitch_x + $pad_x - 0.8}] [expr {$vg_bus - 0.8}] [expr {4 * $pitch_x + $pad_x + 0.8}] [expr {$vg_bus + 0.8}]
rect m5 [expr {$pad_x - 0.8}] $vg_bus [expr {$pad_x + 0.8}] $edge_top
label_port VG m5 $pad_x [expr {$edge_top - 0.8}]

# DUMMY RING
# Both plates of every dummy on VSS: m4 from its pad to its strip, and on to the next dummy.
set k 0
for {set j -4} {$j <= 4} {incr j} {
    for {set i -5} {$i <= 5} {incr i} {
        if {abs($i) < 5 && abs($j) < 4} continue
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        place CD_$k $x $y
        incr k
        rect m4 [expr {$x + $pad_x}] [expr {$y - 1.0}] [expr {$x + 8.3}] [expr {$y + 1.0}]
        if {abs($j) == 4 && $i < 5} {
            rect m4 [expr {$x + 8.7}] [expr {$y - 1.0}] [expr {$x + $pitch_x + $pad_x}] [expr {$y + 1.0}]
        }
        if {abs($i) == 5 && $j < 4} {
            rect m4 [expr {$x + $pad_x - 1.0}] [expr {$y + 7.6}] [expr {$x + $pad_x + 1.0}] [expr {$y + $pitch_y - 7.6}]
        }
    }
}
label_port VSS m4 [expr {-5 * $pitch_x + $pad_x}] [expr {-4 * $pitch_y}]

# VG LOAD
# Down each side column and across the top row, under the dummies' plates; out at the bottom left.
set ring_top [expr {4 * $pitch_y}]
set vgl_end -88.0
rect m2 [expr {$vgl_x - 0.2}] [expr {-3 * $pitch_y - 8.5}] [expr {$vgl_x + 0.2}] [expr {$ring_top + 0.2}]
rect m2 [expr {-$vgl_x - 0.2}] $vgl_end [expr {-$vgl_x + 0.2}] [expr {$ring_top + 0.2}]
rect m2 [expr {-$vgl_x - 0.2}] [expr {$ring_top - 0.2}] [expr {$vgl_x + 0.2}] [expr {$ring_top + 0.2}]
label_port VGL m2 -$vgl_x [expr {$vgl_end + 0.2}]

# BUSES
# m2 tracks run down under the plates to m3 buses below the ring. OUT crosses the buses on m2.
set left [expr {-4 * $pitch_x + $track(SENSE) - 1.0}]
set right [expr {4 * $pitch_x + $track(G12) + 1.0}]
set n 0
foreach name $buses {
    set by($name) [expr {$bus_top - $n * $bus_pitch}]
    rect m3 $left [expr {$by($name) - 0.3}] $right [expr {$by($name) + 0.3}]
    label_port $name m3 [expr {$left + 0.5}] $by($name)
    incr n
}
foreach key [array names top] {
    lassign [split $key ,] i name
    set tx [expr {$i * $pitch_x + $track($name)}]
    set bottom [expr {$name eq "OUT" ? $out_y : $by($name)}]
    rect m2 [expr {$tx - 0.15}] $top($key) [expr {$tx + 0.15}] $bottom
    if {$name ne "OUT"} { via2 $tx $bottom }
}

# OUT LOADS
# Two switched units below the buses, top plates on OUT through an m4 bar, bottom plates joined on m3
# as OUTL. Beside them the fixed load, its bottom plate tied on m4 to the dummy above it.
set out_x $track(OUT)
via2 $out_x $out_y
via3 $out_x $out_y
foreach side {-1 1} index {0 1} {
    set x [expr {$side * $pitch_x / 2}]
    place CL_$index $x $load_y
    rect m4 [expr {$x - 2.0}] [expr {$load_y + 7.0}] [expr {$x + 2.0}] [expr {$out_y + 0.3}]
    rect m3 [expr {$x - 2.0}] [expr {$load_y - 10.0}] [expr {$x + 2.0}] [expr {$load_y - 8.0}]
}
rect m3 [expr {-$pitch_x / 2 - 2.0}] [expr {$load_y - 10.0}] [expr {$pitch_x / 2 + 2.0}] [expr {$load_y - 9.4}]

set fixed_x 26.0
set ring_bottom [expr {-4 * $pitch_y}]
set tie_x [expr {2 * $pitch_x - 1.0}]
getcell $fixed child 0 0 parent [format %.3fum $fixed_x] [format %.3fum $load_y]
identify CM
rect m4 [expr {-$pitch_x / 2 - 2.0}] [expr {$out_y - 0.3}] [expr {$fixed_x + 0.2}] [expr {$out_y + 0.3}]
rect m4 [expr {$fixed_x - 1.2}] [expr {$load_y + 4.5}] [expr {$fixed_x - 0.25}] $out_y
rect m4 [expr {$fixed_x + 5.33}] [expr {$load_y + 4.9}] [expr {$fixed_x + 5.81}] [expr {$ring_bottom - 9.0}]
rect m4 [expr {$fixed_x + 5.33}] [expr {$ring_bottom - 9.5}] [expr {$tie_x + 0.25}] [expr {$ring_bottom - 9.0}]
rect m4 [expr {$tie_x - 0.25}] [expr {$ring_bottom - 9.5}] [expr {$tie_x + 0.25}] [expr {$ring_bottom - 7.0}]
label_port OUT m4 [expr {-$pitch_x / 2}] $out_y
label_port OUTL m3 0 [expr {$load_y - 9.7}]

select top cell
gds write cistemp_pgacap
quit -noprompt
