# Magic batch script, run from build/layout by `make layout`: writes cistemp_demarray.gds

# The top cell is loaded before the generators run, so that they return to it as the edit cell.
# Devices are placed by their origin with `getcell ... child 0 0 parent x y`, because in batch
# the box stays in the last generated cell and a plain getcell refuses it.
load cistemp_demarray

# DEVICES
# Kit generators, no guard ring: the well and its ties are drawn below.
proc pfet {type w l nf} {
    magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 topc 1 botc 0
}
set cell(S) [pfet pfet_01v8 4 4 1]
set cell(C) [pfet pfet_01v8 4 1 1]
set cell(T) [pfet pfet_01v8_lvt 1 0.35 1]
set cell(XS) [pfet pfet_01v8 4 4 2]
set cell(XC) [pfet pfet_01v8 4 1 2]

# PLACEMENT
# One column per half unit, mirrored about the centre, so each unit's two halves
# share the array's centroid. K is the keeper, X the edge dummies.
set order {X K 0 1 2 3 4 5 6 7 7 6 5 4 3 2 1 0 K X}
set pitch 5.4
set edge 53.5
set row(S) 0
set row(C) -5.4
set row(F) -9.8
set row(D) -12.2

# Ring of n-taps, outer edges
set ring_x 59.2
set ring_top 3.8
set ring_bottom -14.4

# Bracket tracks below the ring: four per unit (c, d, gf, gd), the keeper's c last
set track_top -15.6
set track_pitch 0.8

# Column offsets of the vertical metal 2, for a column on the left half
array set offset {c 2.145 d -1.3 gf 1.3 gd -1.95 vdd -2.145}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1 {x y} { square m1 $x $y 0.18; square m2 $x $y 0.18; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.2; square m3 $x $y 0.2; square via2 $x $y 0.14 }
proc place {kind name x y} {
    global cell
    getcell $cell($kind) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
proc label_port {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc column_x {j} {
    global pitch edge
    if {$j == 0} { return -$edge }
    if {$j == 19} { return $edge }
    return [expr {($j - 9.5) * $pitch}]
}

# DUMMY COLUMNS
# All terminals on VDD: one metal 1 sheet over each device, run out to the ring.
foreach j {0 19} {
    set x [column_x $j]
    set s [expr {$j == 0 ? 1 : -1}]
    place XS MSX[expr {$j / 19}] $x $row(S)
    place XC MCX[expr {$j / 19}] $x $row(C)
    rect m1 [expr {$x + 4.45 * $s}] [expr {$row(S) - 2.2}] [expr {-$ring_x * $s}] [expr {$row(S) + 2.3}]
    rect m1 [expr {$x + 1.45 * $s}] [expr {$row(C) - 2.2}] [expr {-$ring_x * $s}] [expr {$row(C) + 2.3}]
}

# UNIT COLUMNS
for {set j 1} {$j <= 18} {incr j} {
    set unit [lindex $order $j]
    set x [column_x $j]
    set s [expr {$j < 10 ? 1 : -1}]
    set half [expr {$j < 10 ? "a" : "b"}]
    foreach net {c d gf gd vdd} { set at($net) [expr {$x + $offset($net) * $s}] }

    # source: VDD from its outer strip up to the ring, c from its inner strip down
    place S MS$unit$half $x $row(S)
    via1 $at(vdd) [expr {$row(S) + 1.5}]
    via1 $at(vdd) [expr {$ring_top - 0.3}]
    rect m2 [expr {$at(vdd) - 0.15}] [expr {$row(S) + 1.35}] [expr {$at(vdd) + 0.15}] [expr {$ring_top - 0.15}]
    via1 $at(c) [expr {$row(S) - 1.8}]
    via1 $x [expr {$row(S) + 2.16}]
    via2 $x [expr {$row(S) + 2.16}]

    # cascode: c on its inner strip, its drain (d, or DUMP for the keeper) on the outer one
    place C MC$unit$half $x $row(C)
    set y [expr {$row(C) - 1.0}]
    rect m1 [expr {$x + 0.53 * $s}] [expr {$y - 0.15}] [expr {$at(c) + 0.15 * $s}] [expr {$y + 0.15}]
    via1 $at(c) $y
    rect m1 [expr {$x - 0.53 * $s}] [expr {$y - 0.15}] [expr {$at(d) - 0.15 * $s}] [expr {$y + 0.15}]
    via1 $at(d) $y
    via1 $x [expr {$row(C) + 2.16}]
    via2 $x [expr {$row(C) + 2.16}]

    if {$unit eq "K"} {
        # keeper: its drain joins DUMP, and dummies close the steering rows
        set n [expr {$j / 10}]
        rect m2 [expr {$at(d) - 0.15}] [expr {$row(C) - 0.85}] [expr {$at(d) + 0.15}] [expr {$row(D) - 0.53}]
        via2 $at(d) [expr {$row(D) - 0.35}]
        foreach r {F D} {
            place T M${r}X$n $x $row($r)
            rect m1 [expr {$x - 0.45}] [expr {$row($r) - 0.7}] [expr {$x + 0.45}] [expr {$row($r) + 0.79}]
            rect m1 $x [expr {$row($r) - 0.5}] [expr {-$ring_x * $s}] [expr {$row($r) - 0.2}]
        }
    } else {
        # steering pair: d on the outer strips, FORCE and DUMP on the inner ones
        foreach r {F D} gate {gf gd} {
            place T M$r$unit$half $x $row($r)
            set y [expr {$row($r) - 0.35}]
            rect m1 [expr {$x - 0.205 * $s}] [expr {$y - 0.15}] [expr {$at(d) - 0.15 * $s}] [expr {$y + 0.15}]
            via1 $at(d) $y
            via1 [expr {$x + 0.32 * $s}] $y
            via2 [expr {$x + 0.32 * $s}] $y
            set side [expr {$at($gate) > $x ? 1 : -1}]
            rect m1 [expr {$x - 0.155 * $side}] [expr {$row($r) + 0.49}] [expr {$at($gate) + 0.15 * $side}] [expr {$row($r) + 0.85}]
            via1 $at($gate) [expr {$row($r) + 0.67}]
        }
    }

    # verticals down to the bracket tracks
    set rank [expr {$j < 10 ? 9 - $j : $j - 10}]
    set nets [expr {$unit eq "K" ? {c} : {c d gf gd}}]
    set top(c) [expr {$row(S) - 1.65}]
    set top(d) [expr {$row(C) - 0.85}]
    set top(gf) [expr {$row(F) + 0.79}]
    set top(gd) [expr {$row(D) + 0.79}]
    set k 0
    foreach net $nets {
        set y [expr {$track_top - (4 * $rank + $k) * $track_pitch}]
        rect m2 [expr {$at($net) - 0.15}] $top($net) [expr {$at($net) + 0.15}] [expr {$y - 0.18}]
        via2 $at($net) $y
        set track($unit,$net,$half) [list $at($net) $y]
        incr k
    }
}

# RAILS
set inner [column_x 1]
set a_column [column_x 2]
rect m3 [expr {$inner - 0.2}] [expr {$row(S) + 1.96}] [expr {-$inner + 0.2}] [expr {$row(S) + 2.36}]
rect m3 [expr {$inner - 0.2}] [expr {$row(C) + 1.96}] [expr {-$inner + 0.2}] [expr {$row(C) + 2.36}]
rect m3 [expr {$a_column + 0.1}] [expr {$row(F) - 0.55}] [expr {-$a_column - 0.1}] [expr {$row(F) - 0.15}]
rect m3 [expr {$inner + $offset(d) - 0.2}] [expr {$row(D) - 0.55}] [expr {-$inner - $offset(d) + 0.2}] [expr {$row(D) - 0.15}]
label_port VDD m1 0 [expr {$ring_top - 0.3}]
label_port VBP m3 0 [expr {$row(S) + 2.16}]
label_port VBC m3 0 [expr {$row(C) + 2.16}]
label_port FORCE m3 0 [expr {$row(F) - 0.35}]
label_port DUMP m3 0 [expr {$row(D) - 0.35}]

# BRACKETS
# Each track joins the two halves of one net, nested by distance from the centre.
foreach key [array names track *,a] {
    lassign [split $key ,] unit net
    lassign $track($key) xa y
    lassign $track($unit,$net,b) xb
    rect m3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    if {$net eq "gf"} { label_port GF$unit m3 0 $y }
    if {$net eq "gd"} { label_port GD$unit m3 0 $y }
}

# WELL AND TIES
foreach {x1 y1 x2 y2} [list -$ring_x [expr {$ring_top - 0.6}] $ring_x $ring_top \
                           -$ring_x $ring_bottom $ring_x [expr {$ring_bottom + 0.6}] \
                           -$ring_x $ring_bottom [expr {-$ring_x + 0.6}] $ring_top \
                           [expr {$ring_x - 0.6}] $ring_bottom $ring_x $ring_top] {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect viali [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect m1 $x1 $y1 $x2 $y2
}
rect nwell [expr {-$ring_x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_x + 0.4}] [expr {$ring_top + 0.4}]

select top cell
gds write cistemp_demarray
quit -noprompt
