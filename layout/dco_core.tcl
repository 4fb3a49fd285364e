# DCO core layout

# Draw helpers, coordinates in um
proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {name x y device args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
}
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Write a one-rectangle GDS cell. Magic writes rppd without EXTBlock (111/0),
# so the block is read back with gds readonly, which keeps the layer.
proc gds_record {type {data ""}} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}
proc write_extblock {file cell x1 y1 x2 y2} {
    set units [binary format H* 3E4189374BC6A7EF3944B82FA09B5A53]
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    if {[string length $cell] % 2} {append cell "\0"}
    set xy {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set out [open $file w]
    fconfigure $out -translation binary
    puts -nonewline $out [gds_record 0x0002 [binary format S 600]][gds_record 0x0102 $date]
    puts -nonewline $out [gds_record 0x0206 "LIB\0"][gds_record 0x0305 $units]
    puts -nonewline $out [gds_record 0x0502 $date][gds_record 0x0606 $cell]
    puts -nonewline $out [gds_record 0x0800][gds_record 0x0D02 [binary format S 111]]
    puts -nonewline $out [gds_record 0x0E02 [binary format S 0]][gds_record 0x1003 [binary format I10 $xy]]
    puts -nonewline $out [gds_record 0x1100][gds_record 0x0700][gds_record 0x0400]
    close $out
}

# Filter resistor position, needed for its EXTBlock before the top cell is opened
set resistor_x 14.0
set resistor_y -55.0
puts "dco_core: writing rppd EXTBlock"
write_extblock dco_core_extblock.gds dco_core_extblock \
    [expr {$resistor_x + 0.38}] [expr {$resistor_y + 0.38}] \
    [expr {$resistor_x + 1.24}] [expr {$resistor_y + 41.6}]
gds readonly true
gds read dco_core_extblock.gds

load dco_core -force
snap internal

# Cross-coupled pair
# Cross-quad: M1 (A) top left and bottom right, M2 (B) top right and bottom
# left, 40 fingers of 2 um each. Mirroring about x = 0 swaps A and B, so the
# tank sees the same layout from outp and outn.
puts "dco_core: cross-coupled pair"
set fingers 40
set pitch 0.51
set gap 0.6
set part_width [expr {$pitch * $fingers + 1.1}]
set left_x [expr {-$gap - $part_width}]
set right_x [expr {$gap + 0.08}]
set bottom_y 0.0
set top_y 4.34
# Contact the gates at both ends. With one end open the generator draws its
# guard ring too close to the gate (pSD.i, pSD.j).
set device [list sg13_lv_nmos w 2 l 0.13 nf $fingers conn_gates 1 guard 1]
place pair_tl $left_x $top_y {*}$device
place pair_tr $right_x $top_y {*}$device
place pair_bl $left_x $bottom_y {*}$device
place pair_br $right_x $bottom_y {*}$device

# Metal3 bar heights in a row: gates at both ends, sources below drains.
# Narrow bars 0.45 um apart keep the coupling between tank and ground low.
set gate_bars {0.225 0.515 2.665 2.955}
set bars {1.815 2.215 0.965 1.365}

# Tie sources and drains to Metal3 bars, gates through their Metal2 bars
foreach {x y} [list $left_x $top_y $right_x $top_y $left_x $bottom_y $right_x $bottom_y] {
    lassign $bars d1 d2 s1 s2
    set stripe_left [expr {$x + 0.41}]
    set stripe_right [expr {$x + 0.61 + $pitch * $fingers}]
    rect metal3 $stripe_left [expr {$y + $d1}] $stripe_right [expr {$y + $d2}]
    foreach {g1 g2} $gate_bars {
        rect metal3 [expr {$x + 0.51}] [expr {$y + $g1}] [expr {$x + 0.51 + $pitch * $fingers}] [expr {$y + $g2}]
        rect via2 [expr {$x + 0.51}] [expr {$y + $g1}] [expr {$x + 0.51 + $pitch * $fingers}] [expr {$y + $g2}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$stripe_left + $pitch * $k}]
        if {$k % 2} {
            rect via2 $sx [expr {$y + $d1 + 0.065}] [expr {$sx + 0.2}] [expr {$y + $d2 - 0.065}]
        } else {
            rect via2 $sx [expr {$y + $s1 + 0.065}] [expr {$sx + 0.2}] [expr {$y + $s2 - 0.065}]
        }
    }
}

# Source bars run across the quad to the vss rails
set rail_inner [expr {$gap + $part_width + 0.1}]
set rail_outer [expr {$rail_inner + 1.2}]
foreach y [list $top_y $bottom_y] {
    lassign $bars d1 d2 s1 s2
    rect metal3 -$rail_outer [expr {$y + $s1}] $rail_outer [expr {$y + $s2}]
}

# Substrate ties of the pair join the vss rails, and a vss bus runs below
foreach side {-1 1} {
    set x1 [expr {$side * ($rail_inner - 0.2)}]
    set x2 [expr {$side * $rail_outer}]
    set x3 [expr {$side * $rail_inner}]
    rect metal1 [expr {min($x1, $x2)}] -1.6 [expr {max($x1, $x2)}] 7.6
    rect metal2 [expr {min($x3, $x2)}] -1.6 [expr {max($x3, $x2)}] 7.6
    rect metal3 [expr {min($x3, $x2)}] -1.6 [expr {max($x3, $x2)}] 7.6
    set v1 [expr {$side * ($rail_inner + 0.15)}]
    set v2 [expr {$side * ($rail_outer - 0.15)}]
    rect via1 [expr {min($v1, $v2)}] -1.45 [expr {max($v1, $v2)}] 7.4
    rect via2 [expr {min($v1, $v2)}] -1.45 [expr {max($v1, $v2)}] 7.4
}
rect metal3 -26.0 -1.6 34.0 -0.6

# Tank strips
# Metal4 strips alternate outp and outn over each column and drop onto their
# own bars. Left strips of outp and right strips of outn rise to the upper
# Metal5 band; the others end on the lower band, which holds the C3 units.
set band_low {8.4 20.6}
set band_high {21.4 24.4}
set strips 6
set strip_pitch 3.4
set strip_half 0.3
set strip_bars(outp,left) [list [list $top_y drain] [list $bottom_y gate]]
set strip_bars(outn,left) [list [list $top_y gate] [list $bottom_y drain]]
set strip_bars(outp,right) [list [list $top_y gate] [list $bottom_y drain]]
set strip_bars(outn,right) [list [list $top_y drain] [list $bottom_y gate]]
foreach column {left right} x [list $left_x $right_x] {
    set center [expr {$x + 0.51 + $pitch * $fingers / 2.0}]
    for {set index 0} {$index < $strips} {incr index} {
        set cx [expr {$center + ($index - ($strips - 1) / 2.0) * $strip_pitch}]
        set net [expr {$index % 2 ? "outn" : "outp"}]
        set strip_x($column,$index) $cx
        set rises [expr {($column eq "left") == ($net eq "outp")}]
        if {$rises} {
            set top [lindex $band_high 1]
            set via_low [expr {[lindex $band_high 0] + 0.2}]
        } else {
            set top [expr {[lindex $band_low 0] + 3.2}]
            set via_low [expr {[lindex $band_low 0] + 0.2}]
        }
        rect metal4 [expr {$cx - $strip_half}] 0.225 [expr {$cx + $strip_half}] $top
        rect via4 [expr {$cx - $strip_half + 0.1}] $via_low [expr {$cx + $strip_half - 0.1}] [expr {$top - 0.2}]
        foreach bar $strip_bars($net,$column) {
            lassign $bar y kind
            lassign $bars d1 d2 s1 s2
            if {$kind eq "gate"} {
                foreach {g1 g2} $gate_bars {
                    rect via3 [expr {$cx - $strip_half + 0.1}] [expr {$y + $g1}] [expr {$cx + $strip_half - 0.1}] [expr {$y + $g2}]
                }
            } else {
                rect via3 [expr {$cx - $strip_half + 0.1}] [expr {$y + $d1 + 0.06}] [expr {$cx + $strip_half - 0.1}] [expr {$y + $d2 - 0.06}]
            }
        }
    }
}

# Crossover of the two tank nets at the axis
# outn crosses on Metal4 from its last left strip to its first rising right
# strip, outp on a Metal5 step from the upper left band to the lower right band.
set twist_left $strip_x(left,[expr {$strips - 1}])
set twist_right $strip_x(right,1)
set twist_low [expr {[lindex $band_low 0] + 4.0}]
rect metal4 [expr {$twist_left - $strip_half}] 11.4 [expr {$twist_left + $strip_half}] [expr {$twist_low + 0.6}]
rect metal4 [expr {$twist_left - $strip_half}] $twist_low [expr {$twist_right + $strip_half}] [expr {$twist_low + 0.6}]
rect metal5 -0.5 [lindex $band_low 0] 0.5 [lindex $band_high 1]

# Tank bands on Metal5
lassign $band_low low1 low2
lassign $band_high high1 high2
rect metal5 -25.6 $low1 -1.2 $low2
rect metal5 -0.5 $low1 25.6 $low2
rect metal5 -25.6 $high1 0.5 $high2
rect metal5 1.2 $high1 25.6 $high2

# Fixed tank capacitance
# Two units each way round: the left pair has its top plate on outp and the
# right pair on outn, so both tank nodes carry the same plate parasitics.
puts "dco_core: tank capacitors"
foreach name {c3_0 c3_1 c4_0 c4_1} x {-25.6 -13.4 1.2 13.4} {
    place $name $x $low1 cap_cmim w 9 l 9
}

# Top plates and pins on TopMetal1
rect metal6 -25.6 $low1 -1.0 26.4
rect metal6 1.0 $low1 25.6 26.4
rect via5 -25.0 [expr {$high1 + 0.2}] -1.6 [expr {$high2 - 0.2}]
rect via5 1.6 [expr {$high1 + 0.2}] 25.0 [expr {$high2 - 0.2}]
pin outp metal6 -14.0 25.4 -12.6 26.4
pin outn metal6 12.6 25.4 14.0 26.4

# Tail source
# 100 fingers of 2 um in two rows of 50, centred under the pair
puts "dco_core: tail source"
set tail_fingers 50
set tail_pitch 0.88
set tail_x -22.51
set tail_rows {-5.7 -9.39}
# Cover 85 % of each finger with vias. Full cover brings the PMOS source and
# drain Metal2 within 0.105 um of the gate bars (M2.b).
foreach name {tail_0 tail_1} y $tail_rows {
    place $name $tail_x $y sg13_lv_pmos w 2 l 0.5 nf $tail_fingers conn_gates 1 guard 1 \
        viasrc 85 viadrn 85
}

# Tail bars as in the pair: drain (ct) and source (vdd)
lassign $bars d1 d2 s1 s2
set stripe_left [expr {$tail_x + 0.41}]
set stripe_right [expr {$tail_x + 0.61 + $tail_pitch * $tail_fingers}]
set gate_left [expr {$tail_x + 0.51}]
set gate_right [expr {$gate_left + $tail_pitch * $tail_fingers}]
foreach y $tail_rows {
    rect metal3 $stripe_left [expr {$y + $d1}] $stripe_right [expr {$y + $d2}]
    rect metal3 -23.9 [expr {$y + $s1}] 23.9 [expr {$y + $s2}]
    foreach {g1 g2} $gate_bars {
        rect metal3 $gate_left [expr {$y + $g1}] $gate_right [expr {$y + $g2}]
        rect via2 $gate_left [expr {$y + $g1}] $gate_right [expr {$y + $g2}]
    }
    for {set k 0} {$k <= $tail_fingers} {incr k} {
        set sx [expr {$stripe_left + $tail_pitch * $k}]
        if {$k % 2} {
            rect via2 $sx [expr {$y + $d1 + 0.065}] [expr {$sx + 0.2}] [expr {$y + $d2 - 0.065}]
        } else {
            rect via2 $sx [expr {$y + $s1 + 0.065}] [expr {$sx + 0.2}] [expr {$y + $s2 - 0.065}]
        }
    }
}

# vdd rails tie the n-wells, and the left one runs down to C1
foreach side {-1 1} {
    set bottom [expr {$side < 0 ? -17.0 : -9.47}]
    set x1 [expr {$side * 22.4}]
    set x2 [expr {$side * 23.9}]
    set x3 [expr {$side * 22.7}]
    rect metal1 [expr {min($x1, $x2)}] -9.47 [expr {max($x1, $x2)}] -2.44
    rect metal2 [expr {min($x3, $x2)}] -9.47 [expr {max($x3, $x2)}] -2.44
    rect metal3 [expr {min($x3, $x2)}] $bottom [expr {max($x3, $x2)}] -2.44
    set v1 [expr {$side * 22.85}]
    set v2 [expr {$side * 23.75}]
    rect via1 [expr {min($v1, $v2)}] -9.3 [expr {max($v1, $v2)}] -2.6
    rect via2 [expr {min($v1, $v2)}] -9.3 [expr {max($v1, $v2)}] -2.6
}
foreach layer {metal4 metal5} {
    rect $layer -23.9 -17.0 -22.7 -16.0
}
foreach layer {via3 via4} {
    rect $layer -23.75 -16.85 -22.85 -16.15
}
pin vdd metal3 -23.9 -8.0 -22.7 -7.0

# Tail strips: ct on even, gate on odd, down to Metal5 collectors
set ct_collector {-14.4 -13.0}
set gate_collector {-12.4 -10.9}
for {set index 0} {$index <= 10} {incr index} {
    set cx [expr {($index - 5) * 4.0}]
    if {$index % 2 == 0} {
        lassign $ct_collector bottom top
        foreach y $tail_rows {
            rect via3 [expr {$cx - 0.4}] [expr {$y + $d1 + 0.06}] [expr {$cx + 0.4}] [expr {$y + $d2 - 0.06}]
        }
    } else {
        lassign $gate_collector bottom top
        foreach y $tail_rows {
            foreach {g1 g2} $gate_bars {
                rect via3 [expr {$cx - 0.4}] [expr {$y + $g1}] [expr {$cx + 0.4}] [expr {$y + $g2}]
            }
        }
    }
    rect metal4 [expr {$cx - 0.5}] $bottom [expr {$cx + 0.5}] -2.7
    rect via4 [expr {$cx - 0.4}] [expr {$bottom + 0.1}] [expr {$cx + 0.4}] [expr {$top - 0.1}]
}
rect metal5 -20.5 [lindex $ct_collector 0] 26.5 [lindex $ct_collector 1]
rect metal5 -16.5 [lindex $gate_collector 0] 16.5 [lindex $gate_collector 1]

# Tail filter
# C1 and R1 sit side by side under the tail, so the gate node stays short.
puts "dco_core: tail filter"
place r1 $resistor_x $resistor_y rppd w 0.5 l 40 bar 0
box 0 0 0 0
getcell dco_core_extblock
place c1 -25.6 -53.0 cap_cmim w 36 l 36 wmax 36 lmax 36

# C1 top plate and R1 top end to the gate collector. TopMetal1 covers the
# whole unit, because a TopMetal1 edge within 0.6 um of a MIM edge fails MIM.e.
rect metal6 -25.6 -53.0 11.6 -15.8
rect via5 -9.5 -12.3 -4.5 -11.0
rect metal6 -10.0 -16.0 -4.0 -10.5
rect metal2 14.55 -14.0 15.05 -11.0
foreach layer {metal3 metal4} {
    rect $layer 14.4 -12.3 15.2 -11.0
}
foreach layer {via2 via3 via4} {
    rect $layer 14.55 -12.15 15.05 -11.15
}

# R1 bottom end is vbp
rect metal2 14.55 -56.0 15.05 -54.0
pin vbp metal2 14.55 -56.0 15.05 -55.5

# Centre-tap decoupling
# Four 40 um units, because the kit allows at most 5625 um2 in one MIM (MIM.g).
# One TopMetal1 sheet over all four joins the top plates (ct), and the bottom
# plates (vss) abut.
puts "dco_core: centre-tap capacitor"
set c2_x 31.0
set c2_y -56.0
set c2_unit 41.2
foreach name {c2_0 c2_1 c2_2 c2_3} dx {0 1 0 1} dy {0 0 1 1} {
    place $name [expr {$c2_x + $dx * $c2_unit}] [expr {$c2_y + $dy * $c2_unit}] cap_cmim w 40 l 40 wmax 40 lmax 40
}
rect metal6 $c2_x $c2_y [expr {$c2_x + 2 * $c2_unit}] [expr {$c2_y + 2 * $c2_unit}]
rect via5 24.9 -14.3 26.0 -13.1
rect metal6 24.4 -14.9 31.5 -12.4
pin ct metal6 50.0 25.4 60.0 26.4

# vss bus and R1 substrate ring down to the C2 bottom plate
foreach layer {metal4 metal5} {
    rect $layer 31.5 -1.6 34.0 -0.6
}
foreach layer {via3 via4} {
    rect $layer 31.7 -1.45 33.8 -0.75
}
foreach layer {metal1 metal2 metal3} {
    rect $layer 15.5 -40.0 17.5 -30.0
}
foreach layer {via1 via2} {
    rect $layer 15.9 -39.8 17.3 -30.2
}
rect metal3 15.5 -36.0 33.0 -34.0
foreach layer {metal4 metal5} {
    rect $layer 31.5 -36.0 33.0 -34.0
}
foreach layer {via3 via4} {
    rect $layer 31.7 -35.8 32.8 -34.2
}
pin vss metal3 -26.0 -1.6 -25.0 -0.6

puts "dco_core: writing GDS"
select top cell
gds write dco_core
quit -noprompt
