# DCO coarse bank layout

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load dco_bank_coarse
snap user

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a rectangle and make its label a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generate a kit device and move its lower left corner to x y
proc device {cell name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# Unit pitch and switch half width
set pitch 11.5
set half 5.25

# Each 38 um bias resistor is five straight rppd segments in series, which
# LVS merges back into one, so that the resistor rows stay short. The four
# extra pairs of heads add about 0.56 kohm (3 %), which the bias tolerates.
set segments 5
set seg_length 7.6
set seg_pitch 1.4
set res_y 15.1
set seg_half [expr {$seg_length / 2 + 0.43}]
set head [expr {$res_y + $seg_length / 2 + 0.24}]
set foot [expr {$res_y - $seg_length / 2 - 0.24}]
set off_y [expr {$head + 0.96}]

# Rails above the off lines
set vctl_rail {21.0 22.0}
set vss_rail {22.6 23.6}
set vss_via 23.1
set top 25.0

# Risers that pass the outp bus on their way up run as far past the outn
# bus, so that both tank nodes see the same coupling to them
set mirror 12.0

# Bits from the largest at the left end, where the tank connects, so that
# the least bus resistance is in series with the largest capacitance
set extblock {}
set sx 0.0
set units 0
foreach bit {3 2 1 0} {
    set count [expr {1 << $bit}]
    set ix [expr {$sx + 1.0}]
    set first [expr {$sx + 9.0}]
    set last [expr {$first + $pitch * ($count - 1)}]
    puts "bit $bit: $count units from x = $first um"

    # Inverters, flipped about the axis so that they share the vss rail
    getcell sg13g2_inv_1 child 0 0 parent [format %.3fum $ix] 0
    identify x[expr {2 * $bit + 1}]
    getcell sg13g2_inv_1 v child 0 0 parent [format %.3fum $ix] 0
    identify x[expr {2 * $bit + 2}]

    # Inverter ground to a riser up to the vss rail
    rect metal1 [expr {$ix - 0.6}] -0.22 $ix 0.22
    rect metal2 [expr {$ix - 0.55}] -0.15 [expr {$ix - 0.15}] 0.8
    rect via1 [expr {$ix - 0.45}] -0.1 [expr {$ix - 0.25}] 0.1
    rect metal3 [expr {$ix - 0.55}] -$mirror [expr {$ix - 0.15}] [lindex $vss_rail 1]
    rect via2 [expr {$ix - 0.45}] 0.45 [expr {$ix - 0.25}] 0.65
    rect via3 [expr {$ix - 0.5}] [expr {$vss_via - 0.25}] [expr {$ix - 0.2}] [expr {$vss_via + 0.25}]

    # Band input from the top edge to the first inverter
    rect metal2 [expr {$ix + 0.32}] 1.54 [expr {$ix + 0.62}] 2.3
    rect via1 [expr {$ix + 0.37}] 1.585 [expr {$ix + 0.57}] 1.785
    rect metal3 [expr {$ix + 0.32}] 1.9 [expr {$ix + 0.62}] $top
    rect via2 [expr {$ix + 0.37}] 1.95 [expr {$ix + 0.57}] 2.15
    pin band$bit metal3 [expr {$ix + 0.32}] [expr {$top - 0.6}] [expr {$ix + 0.62}] $top

    # Switch gate drive, equal runs to the top and bottom gate straps
    rect metal2 [expr {$ix + 0.82}] -1.32 [expr {$ix + 1.12}] 1.32
    rect via1 [expr {$ix + 0.87}] 1.12 [expr {$ix + 1.07}] 1.32
    rect metal2 [expr {$ix + 0.82}] 1.12 [expr {$first - 5.0}] 1.32
    rect metal2 [expr {$ix + 0.32}] -1.32 [expr {$first - 5.0}] -1.12
    rect metal2 [expr {$ix + 0.32}] -1.85 [expr {$ix + 0.62}] -1.12
    rect via1 [expr {$ix + 0.37}] -1.785 [expr {$ix + 0.57}] -1.585

    # Switch off level to a riser between the two resistor rows
    rect metal2 [expr {$ix + 0.82}] -2.9 [expr {$ix + 1.8}] -2.3
    rect via1 [expr {$ix + 0.87}] -2.8 [expr {$ix + 1.07}] -2.4
    rect via2 [expr {$ix + 1.5}] -2.7 [expr {$ix + 1.7}] -2.5
    set tail [expr {($segments - 1) / 2.0 * $seg_pitch}]
    rect metal3 [expr {$ix + 1.45}] [expr {-$off_y - 0.19}] [expr {$ix + 1.75}] [expr {$off_y + 0.19}]
    foreach sign {1 -1} {
        set y1 [expr {$sign * ($off_y - 0.185)}]
        set y2 [expr {$sign * ($off_y + 0.185)}]
        rect metal2 [expr {$ix + 1.45}] [expr {min($y1, $y2)}] [expr {$last + $tail + 0.18}] [expr {max($y1, $y2)}]
        set yv [expr {$sign * $off_y}]
        rect via2 [expr {$ix + 1.5}] [expr {$yv - 0.1}] [expr {$ix + 1.7}] [expr {$yv + 0.1}]
    }

    # Inverter supply rails to one vctl riser
    rect metal4 [expr {$ix + 2.0}] -$mirror [expr {$ix + 2.4}] [lindex $vctl_rail 1]
    foreach sign {1 -1} {
        set ya [expr {$sign * 3.56}]
        set yb [expr {$sign * 4.0}]
        rect metal1 [expr {$ix + 1.4}] [expr {min($ya, $yb)}] [expr {$ix + 2.45}] [expr {max($ya, $yb)}]
        set yc [expr {$sign * 3.78}]
        rect metal2 [expr {$ix + 2.0}] [expr {min($sign * 3.6, $sign * 4.6)}] [expr {$ix + 2.4}] [expr {max($sign * 3.6, $sign * 4.6)}]
        rect via1 [expr {$ix + 2.1}] [expr {$yc - 0.1}] [expr {$ix + 2.3}] [expr {$yc + 0.1}]
        rect metal3 [expr {$ix + 2.0}] [expr {min($sign * 4.2, $sign * 5.2)}] [expr {$ix + 2.4}] [expr {max($sign * 4.2, $sign * 5.2)}]
        set yv [expr {$sign * 4.4}]
        rect via2 [expr {$ix + 2.1}] [expr {$yv - 0.1}] [expr {$ix + 2.3}] [expr {$yv + 0.1}]
        set yv [expr {$sign * 5.0}]
        rect via3 [expr {$ix + 2.1}] [expr {$yv - 0.1}] [expr {$ix + 2.3}] [expr {$yv + 0.1}]
    }

    for {set j 0} {$j < $count} {incr j} {
        set xc [expr {$first + $pitch * $j}]
        incr units

        # Switch on the axis, drains up to the outp side and sources down
        # to the outn side, so that each side sees the same wiring. Drain
        # vias sit on the upper half of the fingers and source vias on the
        # lower half to keep the capacitance across the open switch low.
        device sg13_lv_nmos xm${bit}_$j [expr {$xc - $half}] -1.37 w 2 l 0.13 nf 20 m 1 \
            conn_gates 1 viadrn -40 viasrc +40
        device cap_cmim xcp${bit}_$j [expr {$xc - 4.4}] 1.4 w 7.6 l 7.6
        device cap_cmim xcn${bit}_$j [expr {$xc - 4.4}] -10.2 w 7.6 l 7.6

        # Drain and source straps
        rect metal3 [expr {$xc - 5.2}] 0.25 [expr {$xc + 5.2}] 2.0
        rect metal3 [expr {$xc - 5.2}] -2.0 [expr {$xc + 5.2}] -0.25
        for {set k 0} {$k <= 20} {incr k} {
            set xf [expr {$xc - 5.1 + 0.51 * $k}]
            if {$k % 2 == 0} {
                rect via2 [expr {$xf - 0.1}] 0.3 [expr {$xf + 0.1}] 0.7
            } else {
                rect via2 [expr {$xf - 0.1}] -0.7 [expr {$xf + 0.1}] -0.3
            }
        }

        # Straps up to the bottom plates, vias clear of the MIM
        foreach sign {1 -1} {
            set ya [expr {$sign * 0.9}]
            set yb [expr {$sign * 2.0}]
            rect metal4 [expr {$xc - 4.3}] [expr {min($ya, $yb)}] [expr {$xc + 4.3}] [expr {max($ya, $yb)}]
            set ya [expr {$sign * 0.95}]
            set yb [expr {$sign * 1.25}]
            rect via3 [expr {$xc - 4.2}] [expr {min($ya, $yb)}] [expr {$xc + 4.2}] [expr {max($ya, $yb)}]
            set ya [expr {$sign * 1.5}]
            set yb [expr {$sign * 1.9}]
            rect via4 [expr {$xc - 4.2}] [expr {min($ya, $yb)}] [expr {$xc + 4.2}] [expr {max($ya, $yb)}]
        }

        # Bias resistors above and below, mirrored like the capacitors,
        # entered at the first segment's foot and left at the last one's head
        foreach sign {1 -1} side {p n} {
            set near [expr {$sign * $foot}]
            set far [expr {$sign * $head}]
            for {set k 0} {$k < $segments} {incr k} {
                set xk [expr {$xc - $tail + $seg_pitch * $k}]
                device rppd xr${side}${bit}_${j}_$k [expr {$xk - 0.25}] [expr {$sign * $res_y - $seg_half}] \
                    w 0.5 l $seg_length bar 0 guard 0
                if {$k < $segments - 1} {
                    set yj [expr {$k % 2 == 0 ? $far : $near}]
                    rect metal2 [expr {$xk - 0.18}] [expr {$yj - 0.185}] [expr {$xk + $seg_pitch + 0.18}] [expr {$yj + 0.185}]
                }
            }
            set x0 [expr {$xc - $tail}]
            rect metal2 [expr {$x0 - 0.2}] [expr {$near - 0.2}] [expr {$x0 + 0.2}] [expr {$near + 0.2}]
            rect via2 [expr {$x0 - 0.1}] [expr {$near - 0.1}] [expr {$x0 + 0.1}] [expr {$near + 0.1}]
            set y1 [expr {$sign * 2.0}]
            set y2 [expr {$near + $sign * 0.14}]
            rect metal3 [expr {$x0 - 0.2}] [expr {min($y1, $y2)}] [expr {$x0 + 0.2}] [expr {max($y1, $y2)}]
            set x4 [expr {$xc + $tail}]
            set y1 [expr {$sign * ($head - 0.185)}]
            set y2 [expr {$sign * ($off_y + 0.185)}]
            rect metal2 [expr {$x4 - 0.18}] [expr {min($y1, $y2)}] [expr {$x4 + 0.18}] [expr {max($y1, $y2)}]
            set yr [expr {$sign * $res_y}]
            set ext [expr {$seg_length / 2 + 0.61}]
            lappend extblock [expr {$xc - $tail - 0.43}] [expr {$yr - $ext}] [expr {$xc + $tail + 0.43}] [expr {$yr + $ext}]
        }

        # Gate straps and switch sides joined along the bit, which the
        # schematic draws as one device of m units
        if {$j < $count - 1} {
            rect metal2 [expr {$xc + 5.0}] 1.12 [expr {$xc + $pitch - 5.0}] 1.32
            rect metal2 [expr {$xc + 5.0}] -1.32 [expr {$xc + $pitch - 5.0}] -1.12
            rect metal4 [expr {$xc + 4.3}] 0.9 [expr {$xc + $pitch - 4.3}] 2.0
            rect metal4 [expr {$xc + 4.3}] -2.0 [expr {$xc + $pitch - 4.3}] -0.9
        }

        # Substrate tie beside every switch, within the latch-up distance
        set xg [expr {$xc + $pitch / 2}]
        rect ptap [expr {$xg - 0.18}] -0.9 [expr {$xg + 0.18}] 0.9
        rect ptapc [expr {$xg - 0.08}] -0.82 [expr {$xg + 0.08}] -0.05
        rect metal1 [expr {$xg - 0.13}] -0.87 [expr {$xg + 0.13}] 0.87
        rect metal2 [expr {$xg - 0.2}] -0.85 [expr {$xg + 0.2}] 0.85
        rect via1 [expr {$xg - 0.1}] 0.15 [expr {$xg + 0.1}] 0.75
        rect via2 [expr {$xg - 0.1}] -0.75 [expr {$xg + 0.1}] -0.15
        rect metal3 [expr {$xg - 0.25}] -$mirror [expr {$xg + 0.25}] [lindex $vss_rail 1]
        rect via3 [expr {$xg - 0.15}] [expr {$vss_via - 0.25}] [expr {$xg + 0.15}] [expr {$vss_via + 0.25}]
    }
    set sx [expr {$last + $pitch / 2 + 0.5}]
}
set width [expr {$sx + 0.5}]
puts "placed $units units, width $width um"

# Tank buses on TopMetal1 over the capacitor top plates
pin outp metal6 0 2.2 $width 9.4
pin outn metal6 0 -9.4 $width -2.2

# Control supply and ground rails
pin vctl metal4 0 [lindex $vctl_rail 0] $width [lindex $vctl_rail 1]
pin vss metal4 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# Magic writes rppd without the EXTBlock layer that the kit expects over
# the resistor, so it goes in as a mask hint of the top cell
property MASKHINTS_EXTBLOCK [join [lmap v $extblock {format %.3f $v}]]

puts "writing dco_bank_coarse.gds"
select top cell
gds write dco_bank_coarse
quit -noprompt
