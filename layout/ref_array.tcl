# GEOMETRY
# Unit rows share their source diffusion, so the unit pitch is two fingers plus one strip.
set pitch_x 16.58
set pitch_y 18.4
set slot 5.53                       ;# cascode slot pitch, three slots under each column
set casc_y [expr {-3 * $pitch_y}]
set edge 75.3                       ;# half width of taps and rails
set band 65.5                       ;# half width of the gate and cascode lines
set bus_y {RTOP -65.7 RO -67.5 DO -69.1}
set shield_y -66.6                   ;# VDD line between RTOP and RO
array set cover_y {bottom -66.9 top -63.95}   ;# VDD cover over RTOP, under 3 um wide

# Pass (P), reference (R) and pedestal (D) units by row and column. P and R are each
# point-symmetric about D, and every other place in the 5 x 9 grid holds a dummy.
set plan {
    1  {-2 P -1 R 0 P 1 R 2 P}
    0  {-3 R -2 P -1 R 0 D 1 R 2 P 3 R}
    -1 {-2 P -1 R 0 P 1 R 2 P}
}

# HELPERS
proc um_box {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    um_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    um_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0} $params]
}

proc port_label {name layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tap_strip {y} {
    global edge
    rect nsubdiff -$edge [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
    rect nsubdiffcont [expr {0.15 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.15}] [expr {$y + 0.085}]
    rect locali -$edge [expr {$y - 0.165}] $edge [expr {$y + 0.165}]
}

# Ties in li: strips to the tap below, dummy gates to the tap above. Dummies have no
# contact to metal 1, so the gate and cascode lines pass over them.
proc tie_strips {xs y0} {
    foreach x $xs {
        rect locali [expr {$x - 0.085}] [expr {$y0 - 8.75}] [expr {$x + 0.085}] [expr {$y0 - 8.19}]
    }
}

proc tie_gates {xs y0} {
    foreach x $xs {
        rect locali [expr {$x - 0.5}] [expr {$y0 + 8.2}] [expr {$x + 0.5}] [expr {$y0 + 9.35}]
    }
}

# DEVICES
# Every cell name carries the block's prefix, because load would otherwise pick up a cell
# of the same name from the kit's libraries.
device ref_array_unit sky130_fd_pr__pfet_01v8 {w 16 l 8 nf 2 topc 1 botc 0}
device ref_array_unit_dummy sky130_fd_pr__pfet_01v8 {w 16 l 8 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
device ref_array_casc sky130_fd_pr__pfet_01v8 {w 16 l 1 nf 1 topc 1 botc 0}
device ref_array_casc_dummy sky130_fd_pr__pfet_01v8 {w 16 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
device ref_array_psw sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 1 topc 1 botc 0}
device ref_array_pinv sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}
device ref_array_nsw sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 topc 0 botc 1}
device ref_array_ninv sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}

load ref_array -silent

# UNIT ARRAY
# Each unit's drain (its middle strip) runs down on metal 2 to its own cascode slot: row -1
# straight down, rows 0 and 1 to the slots either side, mirrored about the centre column.
proc slot_of {col row} {
    set side [expr {$col < 0 ? -1 : 1}]
    return [expr {$row == -1 ? 0 : ($row == 0 ? -$side : $side)}]
}

proc unit {col row kind} {
    global pitch_x pitch_y slot casc_y bus_y
    set x0 [expr {$col * $pitch_x}]
    set y0 [expr {$row * $pitch_y}]
    place ref_array_unit $x0 $y0
    tie_strips [list [expr {$x0 - 8.29}] [expr {$x0 + 8.29}]] $y0

    set track [expr {$x0 + $slot * [slot_of $col $row]}]
    set jog [expr {$y0 - 9.3}]
    via1 $x0 [expr {$y0 - 7.9}]
    rect metal2 [expr {$x0 - 0.15}] [expr {$jog - 0.15}] [expr {$x0 + 0.15}] [expr {$y0 - 7.9}]
    rect metal2 [expr {min($x0, $track) - 0.15}] [expr {$jog - 0.15}] [expr {max($x0, $track) + 0.15}] [expr {$jog + 0.15}]
    rect metal2 [expr {$track - 0.15}] [expr {$casc_y + 7.3}] [expr {$track + 0.15}] [expr {$jog + 0.15}]
    cascode $track [dict get $bus_y [dict get {P RTOP R RO D DO} $kind]]
}

proc cascode {track bus} {
    global casc_y bus_y rtop_drains
    place ref_array_casc [expr {$track + 0.645}] $casc_y
    via1 $track [expr {$casc_y + 7.3}]
    set drain [expr {$track + 1.29}]
    set stub [expr {$casc_y - 7.7}]
    via1 $drain $stub
    if {$bus == [dict get $bus_y RTOP]} {
        lappend rtop_drains $drain
        rect metal2 [expr {$drain - 0.13}] [expr {$bus - 0.13}] [expr {$drain + 0.13}] $stub
        via1 $drain $bus
        return
    }

    # RO and DO cross RTOP on metal 3, above the VDD cover
    via2 $drain $stub
    rect metal3 [expr {$drain - 0.15}] $bus [expr {$drain + 0.15}] $stub
    via2 $drain $bus
    via1 $drain $bus
}

proc dummy_unit {col row} {
    global pitch_x pitch_y
    set x0 [expr {$col * $pitch_x}]
    set y0 [expr {$row * $pitch_y}]
    place ref_array_unit_dummy $x0 $y0
    tie_strips [list [expr {$x0 - 8.29}] $x0 [expr {$x0 + 8.29}]] $y0
    tie_gates [list [expr {$x0 - 4.145}] [expr {$x0 + 4.145}]] $y0
}

proc dummy_cascode {track} {
    global casc_y
    place ref_array_casc_dummy [expr {$track + 0.645}] $casc_y
    tie_strips [list $track [expr {$track + 1.29}]] $casc_y
    tie_gates [list [expr {$track + 0.645}]] $casc_y
}

set rtop_drains {}
set used {}
set used_slots {}
foreach {row units} $plan {
    foreach {col kind} $units {
        unit $col $row $kind
        lappend used "$col,$row"
        lappend used_slots [expr {3 * $col + [slot_of $col $row]}]
    }
}
for {set row -2} {$row <= 2} {incr row} {
    for {set col -4} {$col <= 4} {incr col} {
        if {"$col,$row" ni $used} {dummy_unit $col $row}
    }
}
for {set index -13} {$index <= 13} {incr index} {
    if {$index ni $used_slots} {dummy_cascode [expr {$index * $slot + round($index / 3.0) * ($pitch_x - 3 * $slot)}]}
}

# WELL AND TAPS
rect nwell [expr {-$edge - 0.5}] [expr {$casc_y - 9.6}] [expr {$edge + 0.5}] [expr {2 * $pitch_y + 10.1}]
for {set row -3} {$row <= 2} {incr row} {
    tap_strip [expr {$row * $pitch_y + 9.5}]
}
tap_strip [expr {$casc_y - 8.9}]

# GATE LINE AND CASCODE LINE
foreach row {-1 0 1} {
    set y0 [expr {$row * $pitch_y}]
    rect metal1 -$band [expr {$y0 + 8.025}] $band [expr {$y0 + 9.425}]
    foreach x {-7.0 7.0} {
        set y [expr {$y0 + 8.725}]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
set top [expr {2 * $pitch_y + 11.8}]
foreach x {-7.0 7.0} {
    rect metal3 [expr {$x - 0.5}] [expr {-$pitch_y + 8.2}] [expr {$x + 0.5}] [expr {$top + 1.0}]
}
rect metal3 -7.5 $top 7.5 [expr {$top + 1.0}]
port_label G metal3 -7.5 $top 7.5 [expr {$top + 1.0}]

rect metal1 -$band [expr {$casc_y + 8.025}] $band [expr {$casc_y + 9.425}]
port_label VCAS metal1 -$band [expr {$casc_y + 8.025}] [expr {1.0 - $band}] [expr {$casc_y + 9.425}]

# SUPPLY
# Metal 2 straps over the shared source strips, from the top bus to the bottom rail. The
# two middle ones carry on down to the switches.
set vdd_top [expr {2 * $pitch_y + 9.5}]
set vdd_bottom [expr {$casc_y - 8.9}]
foreach y [list $vdd_top $vdd_bottom] {
    rect viali [expr {0.2 - $edge}] [expr {$y - 0.085}] [expr {$edge - 0.2}] [expr {$y + 0.085}]
}
rect metal1 -$edge [expr {$vdd_top - 0.9}] $edge [expr {$vdd_top + 1.1}]
rect metal1 -$edge [expr {$vdd_bottom - 0.5}] $edge [expr {$vdd_bottom + 0.5}]
port_label VDD metal1 -$edge [expr {$vdd_top - 0.9}] [expr {1.0 - $edge}] [expr {$vdd_top + 1.1}]

set switch_vdd -79.9
set switch_vss -81.1
for {set boundary -4} {$boundary <= 3} {incr boundary} {
    set x [expr {($boundary + 0.5) * $pitch_x}]
    set bottom [expr {abs($boundary + 0.5) < 1 ? $switch_vdd : $vdd_bottom}]
    rect metal2 [expr {$x - 0.3}] [expr {$bottom - 0.15}] [expr {$x + 0.3}] [expr {$vdd_top + 0.15}]
    via1 $x $vdd_top
    via1 $x $vdd_bottom
    via1 $x $bottom
    foreach row {-1 0 1} {
        set reach [expr {$row == 0 ? 3.5 : 2.5}]
        if {abs($boundary + 0.5) <= $reach} {via1 $x [expr {$row * $pitch_y}]}
    }
}

# The outer straps also contact every tap strip on their way, since the taps next to the
# dummy rows would otherwise reach VDD only through the well. The gate and cascode lines
# stop short of them.
foreach x [list [expr {-4 * $pitch_x}] [expr {4 * $pitch_x}]] {
    rect metal2 [expr {$x - 0.3}] [expr {$vdd_bottom - 0.15}] [expr {$x + 0.3}] [expr {$vdd_top + 0.15}]
    for {set row -3} {$row <= 2} {incr row} {
        set y [expr {$row * $pitch_y + 9.5}]
        rect viali [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via1 $x $y
    }
    via1 $x $vdd_bottom
}

# OUTPUT BUSES
foreach {name x1 x2} [list RTOP -$edge $edge RO -$edge $edge DO -4.7 3.9] {
    set y [dict get $bus_y $name]
    rect metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# RO steps with the bus at every steering change, and RTOP is the reference OTA's sense node.
# Side by side they coupled 9.3 fF, which kicked VGR at every bus step, so a VDD line runs
# between them and meets the middle supply straps. The line alone still left 1.46 fF where
# the RO and DO drains crossed RTOP on metal 2. They now cross on metal 3 over a VDD cover.
rect metal1 -$edge [expr {$shield_y - 0.2}] $edge [expr {$shield_y + 0.2}]
foreach x [list [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}]] {
    via1 $x $shield_y
}

# The cover is cut around RTOP's own drains. Every piece gets a via to the line, because most
# pieces meet no supply strap and would float.
set left -$edge
foreach right [concat [lsort -real $rtop_drains] [expr {$edge + 0.6}]] {
    rect metal2 $left $cover_y(bottom) [expr {$right - 0.6}] $cover_y(top)
    via1 [expr {($left + $right - 0.6) / 2}] $shield_y
    set left [expr {$right + 0.6}]
}
set rtop [dict get $bus_y RTOP]
port_label RTOP metal1 -$edge [expr {$rtop - 0.5}] [expr {1.0 - $edge}] [expr {$rtop + 0.5}]

# STEERING SWITCHES
# One column each for the four transmission gates and the two inverters, P devices above
# the rails and N devices below. Control lines run on metal 3 above and below, signal
# lines on metal 3 between the rows.
set p_y -77.0
set n_y -83.0
set gate_lines {REF_ON 0 REF_OFF 1 PED_ON 2 PED_OFF 3}
set line_y {RO -78.0 DO -78.0 REF_OFF -78.8 PED_OFF -78.8 BUS -79.6 VPARK -80.4}
set columns {
    -10 ref_array_psw 4 REF_OFF ref_array_nsw 2 REF_ON {RO BUS}
    -6  ref_array_psw 4 REF_ON ref_array_nsw 2 REF_OFF {RO VPARK}
    -2  ref_array_pinv 1 REF_ON ref_array_ninv 0.42 REF_ON {SUPPLY REF_OFF}
    2   ref_array_pinv 1 PED_ON ref_array_ninv 0.42 PED_ON {SUPPLY PED_OFF}
    6   ref_array_psw 4 PED_OFF ref_array_nsw 2 PED_ON {DO BUS}
    10  ref_array_psw 4 PED_ON ref_array_nsw 2 PED_OFF {DO VPARK}
}

proc top_line {signal} {
    global gate_lines
    return [expr {-71.0 - 0.8 * [dict get $gate_lines $signal]}]
}

proc bottom_line {signal} {
    global gate_lines
    return [expr {-85.5 - 0.8 * [dict get $gate_lines $signal]}]
}

proc switch_column {x p_cell p_w p_gate n_cell n_w n_gate nets} {
    global p_y n_y line_y switch_vdd switch_vss
    place $p_cell $x $p_y
    place $n_cell $x $n_y

    # Gates
    set contact [expr {$p_y + $p_w / 2.0 + 0.14}]
    rect metal1 [expr {$x - 0.18}] [expr {$contact - 0.1}] [expr {$x + 0.18}] [expr {$contact + 0.63}]
    via1 $x [expr {$contact + 0.5}]
    set line [top_line $p_gate]
    rect metal2 [expr {$x - 0.13}] [expr {$contact + 0.5}] [expr {$x + 0.13}] $line
    via2 $x $line
    set contact [expr {$n_y - $n_w / 2.0 - 0.12}]
    rect metal1 [expr {$x - 0.18}] [expr {$contact - 0.63}] [expr {$x + 0.18}] [expr {$contact + 0.1}]
    via1 $x [expr {$contact - 0.5}]
    set line [bottom_line $n_gate]
    rect metal2 [expr {$x - 0.13}] $line [expr {$x + 0.13}] [expr {$contact - 0.5}]
    via2 $x $line

    # Sources and drains
    set p_via [expr {$p_y - 0.18}]
    set n_via [expr {$n_y + 0.155}]
    foreach offset {-0.33 0.33} net $nets {
        set track [expr {$x + $offset}]
        via1 $track $p_via
        via1 $track $n_via
        if {$net eq "SUPPLY"} {
            rect metal2 [expr {$track - 0.13}] $switch_vdd [expr {$track + 0.13}] $p_via
            via1 $track $switch_vdd
            rect metal2 [expr {$track - 0.13}] $n_via [expr {$track + 0.13}] $switch_vss
            via1 $track $switch_vss
        } else {
            rect metal2 [expr {$track - 0.13}] $n_via [expr {$track + 0.13}] $p_via
            via2 $track [dict get $line_y $net]
        }
    }
}

foreach {x p_cell p_w p_gate n_cell n_w n_gate nets} $columns {
    switch_column $x $p_cell $p_w $p_gate $n_cell $n_w $n_gate $nets
}

# Well tap and substrate tap
rect nwell -11.2 -80.45 11.2 -74.6
rect nsubdiff -10.9 -80.1 10.9 -79.7
rect nsubdiffcont -10.75 -79.985 10.75 -79.815
rect psubdiff -10.9 -81.3 10.9 -80.9
rect psubdiffcont -10.75 -81.185 10.75 -81.015
foreach y [list $switch_vdd $switch_vss] {
    rect locali -10.9 [expr {$y - 0.165}] 10.9 [expr {$y + 0.165}]
    rect viali -10.7 [expr {$y - 0.085}] 10.7 [expr {$y + 0.085}]
}
rect metal1 -10.9 [expr {$switch_vdd - 0.4}] 10.9 [expr {$switch_vdd + 0.4}]
rect metal1 -15.0 [expr {$switch_vss - 0.4}] 10.9 [expr {$switch_vss + 0.4}]
port_label VSS metal1 -15.0 [expr {$switch_vss - 0.4}] -14.0 [expr {$switch_vss + 0.4}]

# Control lines, joined at the ends
foreach signal {REF_ON REF_OFF PED_ON PED_OFF} {
    foreach y [list [top_line $signal] [bottom_line $signal]] {
        rect metal3 -13.8 [expr {$y - 0.2}] 13.8 [expr {$y + 0.2}]
    }
}
foreach {signal x} {REF_ON -13.5 REF_OFF -12.5 PED_OFF 12.5 PED_ON 13.5} {
    set high [top_line $signal]
    set low [bottom_line $signal]
    rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via2 $x $high
    via2 $x $low
}
via2 -12.5 -78.8
via2 12.5 -78.8
port_label REF_ON metal3 -13.8 [expr {[top_line REF_ON] - 0.2}] -12.8 [expr {[top_line REF_ON] + 0.2}]
port_label PED_ON metal3 12.8 [expr {[top_line PED_ON] - 0.2}] 13.8 [expr {[top_line PED_ON] + 0.2}]

# Signal lines
foreach {net x1 x2} {RO -10.53 -3.3 DO 3.3 10.53 REF_OFF -12.7 -1.47 PED_OFF 1.47 12.7 BUS -9.87 6.53 VPARK -5.87 10.53} {
    set y [dict get $line_y $net]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
port_label BUS metal3 -9.87 -79.8 -8.87 -79.4
port_label VPARK metal3 9.53 -80.6 10.53 -80.2

# RO and DO from their buses
foreach {net x} {RO -3.5 DO 3.5} {
    set bus [dict get $bus_y $net]
    set line [dict get $line_y $net]
    via1 $x $bus
    rect metal2 [expr {$x - 0.15}] $line [expr {$x + 0.15}] $bus
    via2 $x $line
}

# OUTPUT
select top cell
gds write ref_array
quit -noprompt
