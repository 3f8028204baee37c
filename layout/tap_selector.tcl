# Tap selector layout

drc off
cellname create tap_selector

# Grid
# All coordinates are in um on the 5 nm grid. Rows from the bottom: a second
# TAP line, pass NMOS row, VSS rail, NMOS row, code and predecode lines, PMOS
# row, VDD and VREF rails, pass PMOS row with TAP over it, mirror PMOS row
# with the MIRROR line, tap lines T0..T15. The two capacitors of the dummy load
# sit right of the leaves.
# Columns from the left: code inverters, predecode NOR2 gates, leaves. The leaves sit in an n-well of their
# own on VREF, 1.8 um (NW.b1) from the VDD well of the predecoders.
set code_pitch 2.6
set first_nor 12.3
set nor_pitch 3.1
set first_leaf 38.5
set leaf_pitch 4.0
set line_pitch 0.6
set y_vss 0.0
set y_pass_n -2.42
set y_tap_low [expr {$y_pass_n - 2.0}]
set y_nmos 2.7
set y_code 5.6
set y_pmos 17.1
set y_vdd 19.3
set pass_fingers 1
set pass_finger 10.0
set pass_half [expr {$pass_finger / 2}]
set y_pass [expr {$y_vdd + 1.7 + $pass_half}]
set mirror_finger 2.0
set mirror_half [expr {$mirror_finger / 2}]
set y_mirror [expr {$y_pass + $pass_half + 3.01 + $mirror_half}]
set y_mirror_line [expr {$y_mirror - 0.45}]
set y_taps [expr {$y_mirror + $mirror_half + 2.2}]
set width [expr {$first_leaf + 16 * $leaf_pitch}]
set x_plates [expr {$width + 10.0}]
set y_plates 20.0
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

# Join two gates of a two-finger gate to their lines
# The finger at x + 0.255 takes the line named first.
proc gate_pair {x y_nmos_pad y_pmos_pad first second} {
    global y_code line_pitch
    foreach dx {0.255 -0.255} line [list $first $second] {
        set y_low [gate_via [expr {$x + $dx}] $y_nmos_pad 1]
        set y_high [gate_via [expr {$x + $dx}] $y_pmos_pad -1]
        vline m2 [expr {$x + $dx}] [expr {$y_low - 0.15}] [expr {$y_high + 0.15}]
        via via2 [expr {$x + $dx}] [expr {$y_code + $line * $line_pitch}]
    }
}

# Devices
# w is per finger, and the extracted netlist holds one device for each finger.
# The pass PMOS is one finger of 10 um with the tap on its left strip and TAP
# on its right one.
# Small devices get no source, drain or gate vias from the generator, because
# their Metal2 pads break M2.b and M2.d, and one gate row only, so their gates
# face the lines. set_y_to_guard keeps the tie ring clear of the pads.
set code_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set code_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set nor_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 2 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set nor_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 2 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set nand_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 nf 2 guard 1 \
    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set nand_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 2 guard 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 set_y_to_guard 1.0]
set pass_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pass_finger l 0.13 nf $pass_fingers guard 1 \
    topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 set_y_to_guard 0.7]
set mirror_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mirror_finger l 0.13 nf 1 guard 1 \
    topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 set_y_to_guard 0.7]

# The dummy load's capacitors take their sizes from the netlist, whose XDB and
# XDT lines must keep their form.
set netlist [open circuits/tap_selector.spice]
while {[gets $netlist line] >= 0} {
    if {[regexp {^XD[BT]\s+MIRROR\s+(VSS|VOUT)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> plate w l]} {
        set dummy_size($plate) $w
        set dummy_cell($plate) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1]
    }
}
close $netlist
if {![info exists dummy_cell(VSS)] || ![info exists dummy_cell(VOUT)]} {
    error "tap_selector: no XDB or XDT line in circuits/tap_selector.spice"
}

load tap_selector
edit

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Rails, wells and lines
# Lines 0 to 7 carry the code and end at the leaves, lines 8 to 15 carry the
# predecoded A0..A3 and B0..B3 and start at the NOR2 gates. The VREF rail feeds
# the leaves' pull-ups, wells and rings, and its pin is at the right edge.
set x_vdd_end [expr {$first_leaf - 2.7}]
hline m1 0 $width [expr {$y_vss + 0.14}] 0.14
hline m1 0 [expr {$first_leaf - 2.0}] [expr {$y_vdd + 0.14}] 0.14
hline m1 [expr {$first_leaf - 1.5}] $width [expr {$y_vdd + 0.14}] 0.14
rect nwell 0 [expr {$y_pmos - 2.235}] $x_vdd_end [expr {$y_vdd + 0.5}]
rect nwell $first_leaf [expr {$y_pmos - 2.235}] $width [expr {$y_mirror + $mirror_half + 1.435}]
for {set j 0} {$j < 8} {incr j} {
    hline m3 0 [expr {$first_leaf - 0.3}] [expr {$y_code + $j * $line_pitch}] 0.15
}
for {set j 8} {$j < 16} {incr j} {
    hline m3 [expr {$first_nor - 1.0}] $width [expr {$y_code + $j * $line_pitch}] 0.15
}
hline m3 0 $width $y_tap 0.15
hline m3 $first_leaf [expr {$x_plates + 0.3}] $y_mirror_line 0.15

# The pass NMOS reach TAP through a second line below their row and a single
# Metal4 riser, because a riser in every leaf would load TAP more.
set x_tap_link [expr {$first_leaf - 1.6}]
hline m3 [expr {$x_tap_link - 0.2}] $width $y_tap_low 0.15
vline m4 $x_tap_link [expr {$y_tap_low - 0.2}] [expr {$y_tap + 0.2}] 0.13
via via3 $x_tap_link $y_tap_low
via via3 $x_tap_link $y_tap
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

# Predecoders
# NOR2 number n drives line 8 + n. Gates 0 to 3 decode SEL1 SEL0 into A0..A3,
# gates 4 to 7 decode SEL3 SEL2 into B0..B3. A NOR2 is high when both its
# inputs are low, so a literal that must be 1 takes the complement line.
# The PMOS pair is in series from VDD at the left strip to the output at the
# right, the NMOS pair in parallel with the output on the middle strip.
for {set n 0} {$n < 8} {incr n} {
    set x [expr {$first_nor + $n * $nor_pitch}]
    set x_out [expr {$x + 1.45}]
    set low_bit [expr {2 * ($n / 4)}]
    set value [expr {$n % 4}]
    set low_line [expr {2 * $low_bit + ($value & 1)}]
    set high_line [expr {2 * ($low_bit + 1) + (($value >> 1) & 1)}]

    place $nor_n $x $y_nmos
    place $nor_p $x $y_pmos
    stub $x [expr {$y_nmos - 1.455}] [expr {$y_vss + 0.14}]
    stub $x [expr {$y_pmos + 1.605}] [expr {$y_vdd + 0.14}]

    # Tie the sources to the rings
    foreach dx {-0.51 0.51} {
        strip [expr {$x + $dx}] [expr {$y_nmos - 0.175}] [expr {$y_nmos - 1.4}]
    }
    strip [expr {$x - 0.51}] [expr {$y_pmos + 0.325}] [expr {$y_pmos + 1.55}]

    gate_pair $x [expr {$y_nmos + 0.275}] [expr {$y_pmos - 0.425}] $low_line $high_line

    # Take the output to its line
    set y_low [drain_via $x [expr {$y_nmos - 0.175}] -1]
    set y_high [drain_via [expr {$x + 0.51}] [expr {$y_pmos + 0.325}] 1]
    hline m2 [expr {$x - 0.15}] [expr {$x_out + 0.1}] $y_low
    hline m2 [expr {$x + 0.36}] [expr {$x_out + 0.1}] $y_high
    vline m2 $x_out [expr {$y_low - 0.1}] [expr {$y_high + 0.1}]
    via via2 $x_out [expr {$y_code + (8 + $n) * $line_pitch}]
}

# Leaves
# Each leaf is a NAND2 of one A line and one B line that drives the pass PMOS
# gate between VREF and VSS. The NAND2 pull-ups are in parallel with ENB on the
# middle strip, the series NMOS pair runs from VSS at the left strip to ENB at
# the right. The pass NMOS pair is drawn from the same cell below the VSS rail,
# outside the VREF well, from the tap at its left strip to TAP at its right, and
# its gates take the A and B lines on two Metal2 risers right of ENB.
for {set leaf 0} {$leaf < 16} {incr leaf} {
    set x0 [expr {$first_leaf + $leaf * $leaf_pitch}]
    set x_nand [expr {$x0 + 1.5}]
    set x_enb [expr {$x0 + 2.95}]
    set x_pp [expr {$x0 + 1.6}]
    set x_pn [expr {$x0 + 1.855}]
    set x_riser_b [expr {$x0 + 3.4}]
    set x_riser_a [expr {$x0 + 3.85}]

    place $nand_n $x_nand $y_nmos
    place $nand_p $x_nand $y_pmos
    place $pass_p $x_pp $y_pass
    place $nand_n $x_pn $y_pass_n

    # Tie the rings to the rails
    stub $x_nand [expr {$y_nmos - 1.555}] [expr {$y_vss + 0.14}]
    stub $x_nand [expr {$y_pmos + 1.455}] [expr {$y_vdd + 0.14}]
    stub $x_pp [expr {$y_pass - $pass_half - 1.005}] [expr {$y_vdd + 0.14}]
    stub $x_pn [expr {$y_pass_n + 1.555}] [expr {$y_vss + 0.14}]

    # Tie the NAND2 sources to the rings
    strip [expr {$x_nand - 0.51}] [expr {$y_nmos - 0.275}] [expr {$y_nmos - 1.5}]
    foreach dx {-0.51 0.51} {
        strip [expr {$x_nand + $dx}] [expr {$y_pmos + 0.175}] [expr {$y_pmos + 1.4}]
    }

    # Decode one A line and one B line
    gate_pair $x_nand [expr {$y_nmos + 0.375}] [expr {$y_pmos - 0.275}] \
        [expr {8 + ($leaf & 3)}] [expr {12 + ($leaf >> 2)}]

    # Collect ENB
    set y_low [drain_via [expr {$x_nand + 0.51}] [expr {$y_nmos - 0.275}] -1]
    hline m2 [expr {$x_nand + 0.36}] [expr {$x_enb + 0.1}] $y_low
    set y_high [drain_via $x_nand [expr {$y_pmos + 0.175}] 1]
    hline m2 [expr {$x_nand - 0.15}] [expr {$x_enb + 0.1}] $y_high
    vline m2 $x_enb [expr {$y_low - 0.1}] [expr {$y_mirror - $mirror_half}]

    # Join the pass PMOS gate to ENB
    set span [expr {0.51 * $pass_fingers / 2}]
    rect m2 [expr {$x_pp - $span + 0.155}] [expr {$y_pass - $pass_half - 0.27}] \
        [expr {max($x_pp + $span - 0.155, $x_enb + 0.1)}] [expr {$y_pass - $pass_half + 0.02}]

    # Join the mirror PMOS gate to ENB and tie its ring to the pass PMOS ring
    place $mirror_p $x_pp $y_mirror
    rect m2 [expr {$x_pp - $span + 0.155}] [expr {$y_mirror - $mirror_half - 0.27}] \
        [expr {max($x_pp + $span - 0.155, $x_enb + 0.1)}] [expr {$y_mirror - $mirror_half + 0.02}]
    stub $x_pp [expr {$y_pass + $pass_half + 1.005}] [expr {$y_mirror - $mirror_half - 1.005}]

    # Take the mirror PMOS left strip to MIRROR and its right strip up to the mirror tap
    via via1 [expr {$x_pp - $span}] $y_mirror_line
    pad m2 [expr {$x_pp - $span}] $y_mirror_line
    via via2 [expr {$x_pp - $span}] $y_mirror_line
    set y_mirror_tap [expr {$y_mirror + 0.45}]
    stack [expr {$x_pp + $span}] $y_mirror_tap
    set y_line [expr {$y_taps + (15 - $leaf) * $line_pitch}]
    vline m4 [expr {$x_pp + $span}] [expr {$y_mirror_tap - 0.2}] [expr {$y_line + 0.2}] 0.13
    via via3 [expr {$x_pp + $span}] $y_line

    # Take the left strip to the tap and the right strip to TAP
    set x_tk [expr {$x_pp - $span}]
    set x_common [expr {$x_pp + $span}]
    stack $x_tk [expr {$y_pass + 0.6}]
    via via1 $x_common $y_tap
    pad m2 $x_common $y_tap
    via via2 $x_common $y_tap

    # Join the pass NMOS gates to B at the tap side and A at the TAP side
    set y_gate [gate_via [expr {$x_pn - 0.255}] [expr {$y_pass_n + 0.375}] 1]
    set y_jog_b [expr {$y_gate + 0.45}]
    vline m2 [expr {$x_pn - 0.255}] [expr {$y_gate - 0.15}] [expr {$y_jog_b + 0.1}]
    hline m2 [expr {$x_pn - 0.355}] [expr {$x_riser_b + 0.1}] $y_jog_b
    set y_b [expr {$y_code + (12 + ($leaf >> 2)) * $line_pitch}]
    vline m2 $x_riser_b [expr {$y_jog_b - 0.1}] [expr {$y_b + 0.15}]
    via via2 $x_riser_b $y_b
    gate_via [expr {$x_pn + 0.255}] [expr {$y_pass_n + 0.375}] 1
    hline m2 [expr {$x_pn + 0.105}] [expr {$x_riser_a + 0.1}] $y_gate
    set y_a [expr {$y_code + (8 + ($leaf & 3)) * $line_pitch}]
    vline m2 $x_riser_a [expr {$y_gate - 0.1}] [expr {$y_a + 0.15}]
    via via2 $x_riser_a $y_a

    # Take the pass NMOS right strip down to the low TAP line
    set y_drain [drain_via [expr {$x_pn + 0.51}] [expr {$y_pass_n - 0.275}] -1]
    vline m2 [expr {$x_pn + 0.51}] [expr {$y_tap_low - 0.15}] [expr {$y_drain + 0.15}]
    via via2 [expr {$x_pn + 0.51}] $y_tap_low

    # Rise from the pass NMOS left strip to the tap's own line
    drain_via $x_tk [expr {$y_pass_n - 0.275}] -1
    stack $x_tk $y_drain
    set line $leaf
    set y_line [expr {$y_taps + $line * $line_pitch}]
    vline m4 $x_tk [expr {$y_drain - 0.2}] [expr {$y_line + 0.2}] 0.13
    via via3 $x_tk $y_line
}

# Dummy load
# A cap_cmim cell has its top plate (TopMetal1) as its first pin and its bottom
# plate (Metal5) as its second. Both top plates are MIRROR and meet on a via
# stack between the two cells, and each bottom plate leaves downwards on
# Metal5 to a via4 2.5 um clear of the MIM.
proc cut {layer x y size} {
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

proc plate_lead {x y_edge} {
    set y_via [expr {$y_edge - 2.5}]
    rect m5 [expr {$x - 1.0}] [expr {$y_via - 0.6}] [expr {$x + 1.0}] $y_edge
    cut via4 $x $y_via 0.4
    rect m4 [expr {$x - 0.3}] [expr {$y_via - 0.3}] [expr {$x + 0.3}] [expr {$y_via + 0.3}]
    return $y_via
}

set x_vout [expr {$x_plates - 3.0 - $dummy_size(VOUT) / 2}]
set x_vss [expr {$x_plates + 3.0 + $dummy_size(VSS) / 2}]
place $dummy_cell(VOUT) $x_vout $y_plates
place $dummy_cell(VSS) $x_vss $y_plates
rect m6 [expr {$x_plates - 5.0}] [expr {$y_plates - 1.0}] [expr {$x_plates + 5.0}] [expr {$y_plates + 1.0}]
cut via5 $x_plates $y_plates 1.4
rect m5 [expr {$x_plates - 1.0}] [expr {$y_plates - 1.0}] [expr {$x_plates + 1.0}] [expr {$y_plates + 1.0}]
cut via4 $x_plates $y_plates 0.4
vline m4 $x_plates [expr {$y_plates - 0.3}] [expr {$y_mirror_line + 0.2}] 0.3
via via3 $x_plates $y_mirror_line

# Take the VSS plate down to the VSS rail, which runs on under it
set y_via [plate_lead $x_vss [expr {$y_plates - $dummy_size(VSS) / 2}]]
hline m1 $width [expr {$x_vss + 0.5}] [expr {$y_vss + 0.14}] 0.14
vline m4 $x_vss [expr {$y_vss + 0.14 - 0.3}] $y_via 0.3
stack $x_vss [expr {$y_vss + 0.14}]
pad m1 $x_vss [expr {$y_vss + 0.14}]

# Take the VOUT plate down to its pin
set y_via [plate_lead $x_vout [expr {$y_plates - $dummy_size(VOUT) / 2}]]
vline m4 $x_vout -1.0 $y_via 0.3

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
port_label VREF 24 m1 [expr {$width - 0.3}] [expr {$y_vdd + 0.14}]
port_label VOUT 25 m4 $x_vout -0.7

# Write the GDS
file mkdir build/layout
gds write build/layout/tap_selector.gds
puts "tap_selector: wrote build/layout/tap_selector.gds"
quit -noprompt
