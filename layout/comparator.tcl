# Comparator layout

drc off
units microns
cellname create comparator
load comparator

# Each device is one finger of the kit's generator in its own guard ring,
# with its gate contact on one side only. The rings of a row overlap by
# 0.2 um, because 0.5 um breaks the Activ spacing rule. The gate is strapped
# on Metal2 to a Metal3 track in the channel on that side of the row, and
# the source, drain and ring to a track in the channel on the other side.
# A device marked d is drawn upside down. Nets that reach more than one
# channel are joined by Metal2 spines in free columns.
#
# Each row lists its left half from the outside in. The right half is its
# mirror image with the two sides of every differential net exchanged, so
# each net of a pair sees the same wiring as its partner. The clock
# inverters and both tails sit unmirrored on the axis of the row that they
# serve, so no clock net crosses a half. The two halves of a differential
# net meet on Metal4 over a row.
#
# The sampling switches and their dummies have their body on their own
# input, so each pair sits in a well of its own within the PMOS row, 1.8 um
# clear of the VDD wells on either side.

# Name, type, w, l, left, gate, right, gate side, and axis for a device on
# the axis; DUM devices are shorted dummies
set rows {
    {mirror n
        {XCGP n 2 1.5 VSS GP VSS d}
        {DUMI n 6 0.3 VSS VSS VSS d}
        {XINP_1 n 6 0.3 DP GP FOOT d}
        {XINN_1 n 6 0.3 DN GN FOOT d}
        {XINN_2 n 6 0.3 DN GN FOOT d}
        {XINP_2 n 6 0.3 DP GP FOOT d}
        {XCKN n 0.6 0.13 VSS CLK CLKB d axis}
        {XTAIL n 2.25 0.5 VSS EVAL FOOT d axis}
        {XEVN n 0.4 0.13 EVAL CLKB VSS u axis}
    }
    {mirror p
        {XLPP p 2 0.3 TOPP OUTN OUTP d}
        {XLSP p 2.5 0.13 TOP DP TOPP d}
        {XDMP p 0.5 0.13 INP CLKB INP d}
        {XSAP p 1 0.13 INP EVAL GP d}
        {XRSP p 0.3 0.13 VDD EVAL DP d}
        {XCKP p 0.5 0.13 VDD CLK CLKB d axis}
        {XLTAIL p 3 0.13 VDD CLKB TOP d axis}
        {XEVP p 0.8 0.13 EVAL CLKB VDD u axis}
    }
    {mirror n
        {XLNP n 1 0.3 VSS OUTN OUTP d}
        {XHOLDP n 1.5 0.5 OUTP DP VSS d}
    }
}

# Differential nets, their partners and the row where their halves meet
array set partner {DP DN DN DP GP GN GN GP OUTP OUTN OUTN OUTP INP INN INN INP TOPP TOPN TOPN TOPP}
array set crossing_row {DP 1 DN 1 GP 1 GN 1 OUTP 2 OUTN 2}
array set crossing_shift {DP 0.9 GP -0.9 OUTP 0}

# Devices whose body is not their row's supply, by their left-half name
array set body {XDMP INP XSAP INP}

set ports {VDD VSS CLK INP INN OUTP OUTN}
set device_gap -0.2
# Space between the guard rings of two wells on different nets (NW.b1 1.8 um)
set well_gap 1.85
set track_pitch 0.5
set channel_margin 0.4
set track_gap 0.4
set column_clearance 0.65

# Round to the 5 nm grid
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Draw a via with 0.3 um square pads on both metals
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc swap {net} {
    global partner
    if {[info exists partner($net)]} {
        return $partner($net)
    }
    return $net
}

# The body net of a device, on the right half with its partner net
proc bulk_of {name type mirrored} {
    global body
    if {[info exists body($name)]} {
        return [expr {$mirrored ? [swap $body($name)] : $body($name)}]
    }
    return [expr {$type eq "n" ? "VSS" : "VDD"}]
}

# Generate one device cell per type and size, and read its terminals
array set cells {}
proc device_cell {type w l {gate_via 100}} {
    global cells
    set key "$type/$w/$l/$gate_via"
    if {![info exists cells($key)]} {
        set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        set cell [magic::gencell_makecell $generator w $w l $l nf 1 guard 1 \
                      viasrc 0 viadrn 0 viagate $gate_via botc 0 set_y_to_guard 0.7]
        load $cell
        select top cell
        set bbox [box values]
        findlabel G
        set gate_y [lindex [box values] 1]
        findlabel S
        set sd_x [lindex [box values] 0]
        set sd_y [lindex [box values] 1]
        set cells($key) [list $cell [lindex $bbox 2] [lindex $bbox 3] $gate_y $sd_x $sd_y]
        load comparator
        select clear
    }
    return $cells($key)
}

# Place the devices of each row
# Each placed device: cell, x, row, gate side, mirrored, part (L, R or C), nets.
set placed {}
set row_number 0
set axis_extent 0.0
foreach row $rows {
    set devices [lrange $row 2 end]
    set height 0.0
    set axis {}
    set halves {}
    foreach device $devices {
        if {[lindex $device 8] eq "axis"} {
            lappend axis $device
        } else {
            lappend halves $device
        }
    }

    # Centre the axis devices, then mirror the halves outside them
    set total [expr {-$device_gap}]
    foreach device $axis {
        lassign $device name type w l
        set total [expr {$total + 2 * [lindex [device_cell $type $w $l] 1] + $device_gap}]
    }
    set axis_extent [expr {max($axis_extent, $total / 2.0)}]
    set edge [expr {-$total / 2.0}]
    foreach device $axis {
        lassign $device name type w l left gate right side
        set half_width [lindex [device_cell $type $w $l] 1]
        set x [expr {$edge + $half_width}]
        lappend placed [list $device $x $row_number 0 C $left $gate $right 0]
        set edge [expr {$x + $half_width + $device_gap}]
    }
    # The outermost device of each body group ties its ring to a track, and a
    # change of body leaves the space between two wells.
    set edge [expr {[llength $axis] ? -$total / 2.0 - $device_gap : -$device_gap / 2.0}]
    set bulks {}
    foreach device $halves {
        lappend bulks [bulk_of [lindex $device 0] [lindex $device 1] 0]
    }
    if {[llength $axis]} {
        set previous_bulk [bulk_of [lindex $axis 0 0] [lindex $axis 0 1] 0]
    } else {
        set previous_bulk [lindex $bulks end]
        if {$previous_bulk ne [swap $previous_bulk]} {
            error "the two halves of a row without axis devices would share a well on different nets"
        }
    }
    set index [llength $halves]
    foreach device [lreverse $halves] {
        incr index -1
        lassign $device name type w l left gate right side
        set bulk [lindex $bulks $index]
        if {$bulk ne $previous_bulk} {
            set edge [expr {$edge + $device_gap - $well_gap}]
        }
        set previous_bulk $bulk
        set half_width [lindex [device_cell $type $w $l] 1]
        set x [expr {$edge - $half_width}]
        set end [expr {$index == 0 || [lindex $bulks [expr {$index - 1}]] ne $bulk}]
        lappend placed [list $device $x $row_number 0 L $left $gate $right $end]
        lappend placed [list $device [expr {-$x}] $row_number 1 R [swap $left] [swap $gate] [swap $right] $end]
        set edge [expr {$x - $half_width - $device_gap}]
    }
    foreach device $devices {
        lassign $device name type w l
        set height [expr {max($height, [lindex [device_cell $type $w $l] 2])}]
    }
    set row_height($row_number) $height
    incr row_number
}
set row_count $row_number

# List the terminals of every device
# Slots count upwards: the channel below row r is 3r, the row 3r+1, the channel above 3r+2.
proc piece_part {net part} {
    global partner
    if {[info exists partner($net)]} {
        return $part
    }
    return S
}
# Terminals on the device's own bulk net are joined to its guard ring on
# Metal1, and the rings of neighbours on the same body are bridged, so only
# the outermost device of each body group takes its ring to a track.
proc gate_via {name} {
    return [expr {[string match DUM* $name] ? 0 : 100}]
}
set terminals {}
set ring_links {}
foreach item $placed {
    lassign $item device x row mirrored part left gate right end
    lassign $device name type w l - - - side
    lassign [device_cell $type $w $l [gate_via $name]] cell half_width half_height gate_y sd_x sd_y
    set flip [expr {$side eq "d" ? -1 : 1}]
    set hand [expr {$mirrored ? -1 : 1}]
    set gate_slot [expr {3 * $row + 1 + $flip}]
    set sd_slot [expr {3 * $row + 1 - $flip}]
    set bulk [bulk_of $name $type $mirrored]
    set via_y [expr {$flip * ($sd_y - $w / 2.0 - 0.25)}]
    set strip_y [expr {$flip * $sd_y}]
    set ring_y [expr {$half_height - 0.46}]
    foreach net [list $left $right] sign {-1 1} {
        set terminal_x [expr {$x + $sign * $hand * $sd_x}]
        if {$net eq $bulk} {
            lappend ring_links [list $row $terminal_x $strip_y [expr {-$flip * $ring_y}]]
        } else {
            lappend terminals [list $row $sd_slot $net [piece_part $net $part] $terminal_x $via_y sd $strip_y]
        }
    }
    if {$gate eq $bulk} {
        lappend ring_links [list $row $x [expr {$flip * $gate_y}] [expr {$flip * $ring_y}]]
    } else {
        lappend terminals [list $row $gate_slot $gate [piece_part $gate $part] $x [expr {$flip * $gate_y}] gate 0]
    }
    if {$end} {
        lappend terminals [list $row $sd_slot $bulk [piece_part $bulk $part] [expr {$x - $hand * ($half_width - 0.46)}] [expr {-$flip * $ring_y}] tie 0]
    }
    if {$part ne "C"} {
        foreach net [list $left $right $gate $bulk] {
            set core($net) 1
        }
    }
}

# Give CLK mirrored spines as well
# A single spine finds no free column near the axis once the latch tail sits
# there, and off the axis it couples to one half only.
set core(CLK) 1

# Collect the straps as occupied columns, and the slots of each net piece
set columns {}
foreach term $terminals {
    lassign $term row slot net part x
    lappend columns [list [snap $x] [expr {min($slot, 3 * $row + 1)}] [expr {max($slot, 3 * $row + 1)}]]
    if {![info exists slots($net,$part)] || [lsearch $slots($net,$part) $slot] < 0} {
        lappend slots($net,$part) $slot
    }
    lappend piece_x($slot,$net,$part) $x
}

# Reach the crossing row from both halves of a split differential net
foreach key [array names slots "*,L"] {
    set net [lindex [split $key ,] 0]
    if {[info exists crossing_row($net)]} {
        lappend slots($key) [expr {3 * $crossing_row($net) + 1}]
    }
}

proc column_free {x low high} {
    global columns column_clearance
    foreach column $columns {
        lassign $column column_x column_low column_high
        if {$column_low <= $high && $column_high >= $low && abs($column_x - $x) < $column_clearance} {
            return 0
        }
    }
    return 1
}

# Find the free column nearest to a centre, on the left of the axis when mirrored
# A differential net keeps its spines clear of the axis devices, because the
# clock straps there are not mirrored and would couple to one half only.
proc find_column {centre low high mirrored {limit -0.5}} {
    for {set step 0} {$step < 10000} {incr step} {
        set x [snap [expr {$centre + (($step % 2) ? 1 : -1) * ($step / 2) * 0.05}]]
        if {$mirrored && $x > $limit} {
            continue
        }
        if {[column_free $x $low $high] && (!$mirrored || [column_free [expr {-$x}] $low $high])} {
            return $x
        }
    }
    error "no free column near $centre"
}

# Place the spines, mirrored pairs first and then the clock nets
# A core net gets a spine on each side of the axis, at mirrored columns.
foreach key [lsort [array names slots]] {
    lassign [split $key ,] net part
    if {[llength $slots($key)] < 2 || $part eq "R"} {
        continue
    }
    set low [tcl::mathfunc::min {*}$slots($key)]
    set high [tcl::mathfunc::max {*}$slots($key)]
    if {![info exists core($net)]} {
        continue
    }
    set xs {}
    foreach piece [array names piece_x "*,$net,$part"] {
        foreach x $piece_x($piece) {
            if {$x < 0} {
                lappend xs $x
            }
        }
    }
    set centre [expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]}]
    set limit [expr {$part eq "L" ? -$axis_extent - $column_clearance : -0.5}]
    set x [find_column $centre $low $high 1 $limit]
    lappend columns [list $x $low $high] [list [expr {-$x}] $low $high]
    if {$part eq "L"} {
        set spine($net,L) [list $x $low $high]
        set spine([swap $net],R) [list [expr {-$x}] $low $high]
    } else {
        set spine($net,S) [list $x $low $high]
        set spine($net,S2) [list [expr {-$x}] $low $high]
    }
}
foreach key [lsort [array names slots]] {
    lassign [split $key ,] net part
    if {[llength $slots($key)] < 2 || [info exists spine($net,S)] || $part ne "S"} {
        continue
    }
    set low [tcl::mathfunc::min {*}$slots($key)]
    set high [tcl::mathfunc::max {*}$slots($key)]
    set xs {}
    foreach piece [array names piece_x "*,$net,S"] {
        lappend xs {*}$piece_x($piece)
    }
    set x [find_column [expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]}] $low $high 0]
    lappend columns [list $x $low $high]
    set spine($net,S) [list $x $low $high]
}

# Share tracks between pieces whose spans do not overlap
# A left piece and its mirror image always take the same track.
foreach key [array names piece_x] {
    lassign [split $key ,] slot net part
    set xs $piece_x($key)
    foreach name [list $part S2] {
        if {[info exists spine($net,$name)] && ($name ne "S2" || $part eq "S")} {
            lappend xs [lindex $spine($net,$name) 0]
        }
    }
    # A piece with one strap alone still gets 0.8 um of track (M3.d, 0.144 um2)
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {max(0.0, 0.8 - ($right - $left)) / 2.0}]
    set span($key) [list [snap [expr {$left - $short}]] [snap [expr {$right + $short}]]]
}
set items {}
foreach key [array names span] {
    lassign [split $key ,] slot net part
    if {$part eq "S"} {
        lappend items [list [lindex $span($key) 0] $key]
    } elseif {$part eq "L"} {
        lappend items [list [lindex $span($key) 0] $key "$slot,[swap $net],R"]
    }
}
array set track_ends {}
foreach item [lsort -real -index 0 $items] {
    set keys [lrange $item 1 end]
    set slot [lindex [split [lindex $keys 0] ,] 0]
    set index 0
    while 1 {
        set fits 1
        foreach key $keys {
            lassign $span($key) left right
            if {[info exists track_ends($slot,$index)]} {
                foreach {used_left used_right} $track_ends($slot,$index) {
                    if {$left < $used_right + $track_gap && $right > $used_left - $track_gap} {
                        set fits 0
                    }
                }
            }
        }
        if {$fits} {
            break
        }
        incr index
    }
    foreach key $keys {
        lappend track_ends($slot,$index) {*}$span($key)
        set track_index($key) $index
    }
    if {![info exists tracks($slot)] || $tracks($slot) < $index + 1} {
        set tracks($slot) [expr {$index + 1}]
    }
}

# Stack the channels and rows from the bottom
set y_cursor 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set below [expr {3 * $row}]
    set above [expr {3 * $row + 2}]
    foreach slot [list $below $above] {
        if {![info exists tracks($slot)]} {
            set tracks($slot) 1
        }
    }
    set height $row_height($row)
    set row_y($row) [snap [expr {$y_cursor + 0.3 + ($tracks($below) - 1) * $track_pitch + $channel_margin + $height}]]
    foreach key [array names track_index "$below,*"] {
        set track_y($key) [snap [expr {$row_y($row) - $height - $channel_margin - $track_index($key) * $track_pitch}]]
    }
    foreach key [array names track_index "$above,*"] {
        set track_y($key) [snap [expr {$row_y($row) + $height + $channel_margin + $track_index($key) * $track_pitch}]]
    }
    set y_cursor [expr {$row_y($row) + $height + $channel_margin + ($tracks($above) - 1) * $track_pitch + 0.3}]
}

# Place the devices
load comparator
select clear
edit
foreach item $placed {
    lassign $item device x row mirrored
    lassign $device name type w l - - - side
    set cell [lindex [device_cell $type $w $l [gate_via $name]] 0]
    if {$side eq "d"} {
        set orientation [expr {$mirrored ? "180" : "v"}]
    } else {
        set orientation [expr {$mirrored ? "h" : "0"}]
    }
    getcell $cell child 0 0 parent [snap $x]um $row_y($row)um $orientation
    if {$type eq "p"} {
        set half_width [lindex [device_cell $type $w $l] 1]
        lappend well($row) [list [expr {$x - $half_width}] [expr {$x + $half_width}] [bulk_of $name $type $mirrored]]
    }
}
select clear

# Merge the wells of neighbours on the same body in each PMOS row, because
# separate wells would need 0.62 um between them
foreach row [array names well] {
    set half 0.0
    foreach item $placed {
        lassign $item device x item_row
        lassign $device name type w l
        if {$item_row == $row} {
            set half [expr {max($half, [lindex [device_cell $type $w $l] 2])}]
        }
    }
    set runs {}
    foreach piece [lsort -real -index 0 $well($row)] {
        lassign $piece left right bulk
        lassign [lindex $runs end] run_left run_right run_bulk
        if {[llength $runs] && $bulk eq $run_bulk && $left < $run_right + 0.62} {
            lset runs end [list $run_left [expr {max($run_right, $right)}] $bulk]
        } else {
            lappend runs $piece
        }
    }
    foreach run $runs {
        lassign $run left right
        rect nwell $left [expr {$row_y($row) - $half}] $right [expr {$row_y($row) + $half}]
    }
}

# Join bulk terminals to their rings, and bridge the rings of each row
foreach link $ring_links {
    lassign $link row x from to
    rect metal1 [expr {$x - 0.13}] [expr {$row_y($row) + $from}] [expr {$x + 0.13}] [expr {$row_y($row) + $to}]
}
for {set row 0} {$row < $row_count} {incr row} {
    set edges {}
    foreach item $placed {
        lassign $item device x item_row mirrored
        lassign $device name type w l
        if {$item_row == $row} {
            set half_width [lindex [device_cell $type $w $l] 1]
            lappend edges [list $x [expr {$half_width - 0.46}] [bulk_of $name $type $mirrored]]
        }
    }
    set edges [lsort -real -index 0 $edges]
    for {set index 1} {$index < [llength $edges]} {incr index} {
        lassign [lindex $edges [expr {$index - 1}]] left_x left_bar left_bulk
        lassign [lindex $edges $index] right_x right_bar right_bulk
        if {$left_bulk ne $right_bulk} {
            continue
        }
        rect metal1 [expr {$left_x + $left_bar}] [expr {$row_y($row) - 0.15}] \
            [expr {$right_x - $right_bar}] [expr {$row_y($row) + 0.15}]
    }
}

# Strap each terminal to its track
foreach term $terminals {
    lassign $term row slot net part x y kind strip_y
    set x [snap $x]
    set y [snap [expr {$row_y($row) + $y}]]
    set strip_y [expr {$row_y($row) + $strip_y}]
    set to_y $track_y($slot,$net,$part)
    if {$kind eq "sd"} {
        rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] $y
        via via1 metal1 metal2 $x $y
    } elseif {$kind eq "tie"} {
        via via1 metal1 metal2 $x $y
    }
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $to_y
    via via2 metal2 metal3 $x $to_y
}

# Draw the tracks, and join them to their spines
foreach key [array names span] {
    lassign [split $key ,] slot net part
    lassign $span($key) left right
    set y $track_y($key)
    rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    foreach name [list $part S2] {
        if {[info exists spine($net,$name)] && ($name ne "S2" || $part eq "S")} {
            via via2 metal2 metal3 [lindex $spine($net,$name) 0] $y
            lappend spine_y($net,$name) $y
        }
    }
}

# Join the two halves of each differential pair over its crossing row
# The halves swap sides at the axis, the first net hopping over on Metal5,
# so neither net of the pair runs closer to the row's centre than the other.
foreach {first second} {DP DN GP GN OUTP OUTN} {
    if {![info exists spine($first,L)] || ![info exists spine($first,R)]} {
        continue
    }
    set centre [expr {$row_y($crossing_row($first)) + $crossing_shift($first)}]
    set low [snap [expr {$centre - 0.3}]]
    set high [snap [expr {$centre + 0.3}]]
    foreach {net key y} [list $first L $low $first R $high $second L $high $second R $low] {
        set x [lindex $spine($net,$key) 0]
        via via2 metal2 metal3 $x $y
        via via3 metal3 metal4 $x $y
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        lappend spine_y($net,$key) $y
    }
    rect metal4 [lindex $spine($first,L) 0] [expr {$low - 0.1}] -0.5 [expr {$low + 0.1}]
    via via4 metal4 metal5 -0.5 $low
    rect metal5 -0.6 [expr {$low - 0.1}] 0.6 [expr {$low + 0.1}]
    rect metal5 0.4 [expr {$low - 0.1}] 0.6 [expr {$high + 0.1}]
    via via4 metal4 metal5 0.5 $high
    rect metal4 0.5 [expr {$high - 0.1}] [lindex $spine($first,R) 0] [expr {$high + 0.1}]
    rect metal4 [lindex $spine($second,L) 0] [expr {$high - 0.1}] 0.1 [expr {$high + 0.1}]
    rect metal4 -0.1 [expr {$low - 0.1}] 0.1 [expr {$high + 0.1}]
    rect metal4 -0.1 [expr {$low - 0.1}] [lindex $spine($second,R) 0] [expr {$low + 0.1}]
}

# Draw the spines
foreach key [array names spine_y] {
    set x [lindex $spine($key) 0]
    rect metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$spine_y($key)] \
        [expr {$x + 0.1}] [tcl::mathfunc::max {*}$spine_y($key)]
}

# Label the ports on a spine or a track
foreach port $ports {
    set found 0
    foreach name {S L R} {
        if {[info exists spine_y($port,$name)]} {
            set x [lindex $spine($port,$name) 0]
            set y [tcl::mathfunc::max {*}$spine_y($port,$name)]
            set layer metal2
            set found 1
            break
        }
    }
    if {!$found} {
        set key [lindex [array names span "*,$port,*"] 0]
        set x [expr {([lindex $span($key) 0] + [lindex $span($key) 1]) / 2.0}]
        set y $track_y($key)
        set layer metal3
    }
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $port c $layer
    port make
}

# Write the GDS
select top cell
lassign [box values] left bottom right top
puts [format "comparator: %d devices in %d rows, %d spines, %.1f x %.1f um" \
          [llength $placed] $row_count [array size spine_y] [expr {$right - $left}] [expr {$top - $bottom}]]
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
