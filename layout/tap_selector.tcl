# Tap selector layout

drc off
cellname create tap_selector

# Grid
# All coordinates are in um on the 5 nm grid. Rows from the bottom: VSS rail,
# NMOS row, code lines, PMOS row, VDD rail, pass PMOS row with TAP over it,
# tap lines T0..T15.
set leaf_pitch 9.8
set first_leaf 11.0
set code_pitch 2.6
set line_pitch 0.6
set y_vss 0.0
set y_nmos 2.7
set y_code 5.6
set y_pmos 12.3
set y_vdd 14.5
set pass_fingers 2
set pass_finger 14.0
set pass_half [expr {$pass_finger / 2}]
set y_pass [expr {16.2 + $pass_half}]
set y_taps [expr {$y_pass + $pass_half + 2.0}]
set width [expr {$first_leaf + 16 * $leaf_pitch}]
set y_tap [expr {$y_pass - 0.4}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Vias are drawn 0.2 um square, which gives one 0.19 um cut
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Stack from a Metal1 strip up to a Metal4 line
proc stack {x y} {
    via via1 $x $y
    pad m2 $x $y
    via via2 $x $y
    pad m3 $x $y
    via via3 $x $y
}

proc hline {layer x1 x2 y {half 0.1}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Extend a source or drain strip from its end at y_end to y_to
proc strip {x y_end y_to} {
    if {$y_to < $y_end} {
        rect m1 [expr {$x - 0.13}] $y_to [expr {$x + 0.13}] $y_end
    } else {
        rect m1 [expr {$x - 0.13}] $y_end [expr {$x + 0.13}] $y_to
    }
}

# Gate pad with its via1, the via placed away from the channel by dir (+1 up, -1 down)
proc gate_via {x y_pad dir} {
    set y_via [expr {$y_pad + $dir * 0.2}]
    set y_far [expr {$y_pad + $dir * 0.35}]
    set y_near [expr {$y_pad - $dir * 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {min($y_near, $y_far)}] [expr {$x + 0.13}] [expr {max($y_near, $y_far)}]
    via via1 $x $y_via
    return $y_via
}

# Source or drain strip taken to a via1 beyond its end
proc drain_via {x y_end dir} {
    set y_via [expr {$y_end + $dir * 0.3}]
    strip $x $y_end [expr {$y_end + $dir * 0.45}]
    via via1 $x $y_via
    return $y_via
}

# Tie a ring to a rail with a stub
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Devices
# w is per finger: the pass PMOS is 2 x 14 um and the pass NMOS 2 x 2 um. The
# extracted netlist holds one device for each finger, and the macro's CPU time
# goes with the device count, so the pass PMOS has two long fingers.
# Small devices get no source, drain or gate vias from the generator, because
# their Metal2 pads break M2.b and M2.d, and one gate row only, so their gates
# face the code lines. set_y_to_guard keeps the tie ring clear of the pads.
set nand_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 nf 4 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set nand_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 4 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set inv_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set inv_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set pass_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pass_finger l 0.13 nf $pass_fingers guard 1 \
    topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 set_y_to_guard 0.7]
set pass_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 guard 1 \
    topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 set_y_to_guard 0.7]
set code_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set code_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]

load tap_selector
edit

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Rails, well and lines
hline m1 0 $width [expr {$y_vss + 0.14}] 0.14
hline m1 0 $width [expr {$y_vdd + 0.14}] 0.14
rect nwell 0 [expr {$y_pmos - 2.235}] $width [expr {$y_pass + $pass_half + 1.435}]
for {set j 0} {$j < 8} {incr j} {
    hline m3 0 $width [expr {$y_code + $j * $line_pitch}] 0.15
}
hline m3 0 $width $y_tap 0.15
for {set j 0} {$j < 16} {incr j} {
    hline m3 0 $width [expr {$y_taps + $j * $line_pitch}] 0.15
}

# Code inverters
# Line 2i carries SELi and line 2i+1 its complement SBi.
for {set i 0} {$i < 4} {incr i} {
    set x [expr {1.5 + $i * $code_pitch}]
    set x_out [expr {$x + 1.15}]
    place $code_n $x $y_nmos
    place $code_p $x $y_pmos
    stub $x [expr {$y_nmos - 1.555}] [expr {$y_vss + 0.14}]
    stub $x [expr {$y_pmos + 1.805}] [expr {$y_vdd + 0.14}]

    # Tie the sources to the rings
    strip [expr {$x - 0.255}] [expr {$y_nmos - 0.275}] [expr {$y_nmos - 1.5}]
    strip [expr {$x - 0.255}] [expr {$y_pmos + 0.525}] [expr {$y_pmos + 1.75}]

    # Join the gates on the SELi line
    set y_low [gate_via $x [expr {$y_nmos + 0.375}] 1]
    set y_high [gate_via $x [expr {$y_pmos - 0.625}] -1]
    vline m2 $x [expr {$y_low - 0.15}] [expr {$y_high + 0.15}]
    via via2 $x [expr {$y_code + 2 * $i * $line_pitch}]

    # Take the drains to the SBi line
    set y_low [drain_via [expr {$x + 0.255}] [expr {$y_nmos - 0.275}] -1]
    set y_high [drain_via [expr {$x + 0.255}] [expr {$y_pmos + 0.525}] 1]
    hline m2 [expr {$x + 0.105}] [expr {$x_out + 0.1}] $y_low
    hline m2 [expr {$x + 0.105}] [expr {$x_out + 0.1}] $y_high
    vline m2 $x_out [expr {$y_low - 0.1}] [expr {$y_high + 0.1}]
    via via2 $x_out [expr {$y_code + (2 * $i + 1) * $line_pitch}]
}

# Leaves
# Each leaf is a NAND4 of the code literals, an inverter and the pass gate.
# The NAND gates run D, C, B, A from the left, so the series NMOS stack has VSS
# at its left end and ENB at its right end.
for {set leaf 0} {$leaf < 16} {incr leaf} {
    set x0 [expr {$first_leaf + $leaf * $leaf_pitch}]
    set x_nand [expr {$x0 + 1.8}]
    set x_enb [expr {$x0 + 3.85}]
    set x_inv [expr {$x0 + 5.2}]
    set x_en [expr {$x0 + 6.45}]
    set x_pn [expr {$x0 + 8.0}]
    set x_tk [expr {$x_pn + 0.51}]
    set x_pp [expr {$x0 + 4.8}]

    place $nand_n $x_nand $y_nmos
    place $nand_p $x_nand $y_pmos
    place $inv_n $x_inv $y_nmos
    place $inv_p $x_inv $y_pmos
    place $pass_n $x_pn $y_nmos
    place $pass_p $x_pp $y_pass

    # Tie the rings to the rails
    stub $x_nand [expr {$y_nmos - 1.555}] [expr {$y_vss + 0.14}]
    stub $x_inv [expr {$y_nmos - 1.455}] [expr {$y_vss + 0.14}]
    stub $x_pn [expr {$y_nmos - 2.005}] [expr {$y_vss + 0.14}]
    stub $x_nand [expr {$y_pmos + 1.455}] [expr {$y_vdd + 0.14}]
    stub $x_inv [expr {$y_pmos + 1.605}] [expr {$y_vdd + 0.14}]
    stub $x_pp [expr {$y_pass - $pass_half - 1.005}] [expr {$y_vdd + 0.14}]

    # Decode the code literals
    # Bit i of the leaf number picks SELi (line 2i) or SBi (line 2i+1).
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$x_nand + 0.765 - 0.51 * $i}]
        set y_low [gate_via $x [expr {$y_nmos + 0.375}] 1]
        set y_high [gate_via $x [expr {$y_pmos - 0.275}] -1]
        vline m2 $x [expr {$y_low - 0.15}] [expr {$y_high + 0.15}]
        set line [expr {2 * $i + (($leaf >> $i) & 1 ? 0 : 1)}]
        via via2 $x [expr {$y_code + $line * $line_pitch}]
    }

    # Tie the NAND sources to the rings
    strip [expr {$x_nand - 1.02}] [expr {$y_nmos - 0.275}] [expr {$y_nmos - 1.5}]
    foreach dx {-1.02 0 1.02} {
        strip [expr {$x_nand + $dx}] [expr {$y_pmos + 0.175}] [expr {$y_pmos + 1.4}]
    }

    # Collect ENB
    set y_low [drain_via [expr {$x_nand + 1.02}] [expr {$y_nmos - 0.275}] -1]
    hline m2 [expr {$x_nand + 0.87}] [expr {$x_enb + 0.1}] $y_low
    drain_via [expr {$x_nand - 0.51}] [expr {$y_pmos + 0.175}] 1
    set y_high [drain_via [expr {$x_nand + 0.51}] [expr {$y_pmos + 0.175}] 1]
    hline m2 [expr {$x_nand - 0.66}] [expr {$x_enb + 0.1}] $y_high
    vline m2 $x_enb [expr {$y_low - 0.1}] [expr {$y_pass - $pass_half}]

    # Drive ENB into the inverter gates
    set y_low [gate_via $x_inv [expr {$y_nmos + 0.275}] 1]
    set y_high [gate_via $x_inv [expr {$y_pmos - 0.425}] -1]
    vline m2 $x_inv [expr {$y_low - 0.15}] [expr {$y_high + 0.15}]
    hline m2 [expr {$x_enb - 0.1}] [expr {$x_inv + 0.1}] [expr {$y_code - 0.3}]

    # Take EN from the inverter to the pass NMOS gate
    strip [expr {$x_inv - 0.255}] [expr {$y_nmos - 0.175}] [expr {$y_nmos - 1.4}]
    strip [expr {$x_inv - 0.255}] [expr {$y_pmos + 0.325}] [expr {$y_pmos + 1.55}]
    set y_low [drain_via [expr {$x_inv + 0.255}] [expr {$y_nmos - 0.175}] -1]
    set y_high [drain_via [expr {$x_inv + 0.255}] [expr {$y_pmos + 0.325}] 1]
    hline m2 [expr {$x_inv + 0.105}] [expr {$x_en + 0.1}] $y_low
    hline m2 [expr {$x_inv + 0.105}] [expr {$x_en + 0.1}] $y_high
    vline m2 $x_en [expr {$y_low - 0.1}] [expr {$y_high + 0.1}]
    hline m2 [expr {$x_en - 0.1}] [expr {$x_pn + 0.355}] [expr {$y_nmos + 1.125}]
    rect m2 [expr {$x_pn - 0.355}] [expr {$y_nmos + 0.98}] [expr {$x_pn + 0.355}] [expr {$y_nmos + 1.27}]

    # Join the pass PMOS gates to ENB
    set span [expr {0.51 * $pass_fingers / 2}]
    rect m2 [expr {min($x_pp - $span + 0.155, $x_enb - 0.1)}] [expr {$y_pass - $pass_half - 0.27}] \
        [expr {$x_pp + $span - 0.155}] [expr {$y_pass - $pass_half + 0.02}]

    # Comb the pass PMOS: even strips to the tap, odd strips to TAP
    for {set s 0} {$s <= $pass_fingers} {incr s} {
        set x [expr {$x_pp - $span + 0.51 * $s}]
        if {$s % 2 == 0} {
            via via1 $x [expr {$y_pass + 0.6}]
        } else {
            via via1 $x [expr {$y_pass - 0.4}]
            via via2 $x [expr {$y_pass - 0.4}]
        }
    }
    hline m2 [expr {$x_pp - $span - 0.15}] [expr {$x_tk + 0.19}] [expr {$y_pass + 0.6}]
    set reach [expr {max($span - 0.36, 0.19)}]
    rect m2 [expr {$x_pp - $reach}] [expr {$y_tap - 0.19}] [expr {$x_pp + $reach}] [expr {$y_tap + 0.19}]
    pad m2 $x_tk [expr {$y_pass + 0.6}]
    via via2 $x_tk [expr {$y_pass + 0.6}]
    pad m3 $x_tk [expr {$y_pass + 0.6}]
    via via3 $x_tk [expr {$y_pass + 0.6}]

    # Comb the pass NMOS: outer strips to the tap, the middle one to TAP
    via via1 [expr {$x_pn - 0.51}] [expr {$y_nmos - 0.7}]
    hline m2 [expr {$x_pn - 0.66}] [expr {$x_tk + 0.19}] [expr {$y_nmos - 0.7}]
    stack $x_tk [expr {$y_nmos - 0.7}]
    stack $x_pn [expr {$y_nmos + 0.3}]
    vline m4 $x_pn [expr {$y_nmos + 0.1}] [expr {$y_tap + 0.2}] 0.13
    via via3 $x_pn $y_tap

    # Drop the tap node onto its own line
    set line $leaf
    set y_line [expr {$y_taps + $line * $line_pitch}]
    vline m4 $x_tk [expr {$y_nmos - 0.9}] [expr {$y_line + 0.2}] 0.13
    via via3 $x_tk $y_line
}

# Ports, in the schematic's order
proc port_label {name index layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}
port_label VDD 1 m1 0.3 [expr {$y_vdd + 0.14}]
port_label VSS 2 m1 0.3 [expr {$y_vss + 0.14}]
for {set j 0} {$j < 16} {incr j} {
    port_label T$j [expr {3 + $j}] m3 0.3 [expr {$y_taps + $j * $line_pitch}]
}
for {set i 0} {$i < 4} {incr i} {
    port_label SEL$i [expr {19 + $i}] m3 0.3 [expr {$y_code + 2 * $i * $line_pitch}]
}
port_label TAP 23 m3 0.3 $y_tap

# Write the GDS
file mkdir build/layout
gds write build/layout/tap_selector.gds
puts "tap_selector: wrote build/layout/tap_selector.gds"
quit -noprompt
