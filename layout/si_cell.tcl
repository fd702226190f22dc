drc off
snap internal

# PRIMITIVES
# Coordinates are in microns on the 5 nm grid.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal1 takes its one-direction overlap along the shape it lands on: v on a source or drain
# column, h on a gate strip or a ring side. Metal2 always takes it north and south.
proc via1 {x y {direction v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc pin {name layer x y {port 1}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {port make}
}

# DEVICE CELLS
# One cell for each device size, drawn by the kit's generator with its guard ring and centred
# on its origin. The sizes kept with it repeat the generator's own arithmetic: contact pitch
# l + 0.29, ring 0.425 um outside the outer columns unless widened to make room for a gate
# via. Ring vias cover 70% of the top and bottom sides, because at 100% they meet the side
# vias at the corners. A drain or source via given as -1 or +1 is a single contact at the
# column's top or bottom end, with metal1 only there. Coverage is the generator's diffcov.
# Below l = 0.26 the generator staggers the gate contacts of a multi-finger device, even
# fingers at the bottom and odd ones at the top, and stretches the pitch to 0.48 um.
array set geometry {}

proc device {cell generator type w l nf {x_to_guard 0.425} {drain_via 100} {source_via 100} {coverage 100}} {
    global geometry
    set gate_offset [expr {$type eq "n" ? 0.275 : 0.32}]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.26} {
        set pitch [expr {max($pitch, 0.48)}]
    }
    set core_x [expr {$nf * $pitch + 0.29}]
    set core_y [expr {$w + 2 * $gate_offset + 0.33}]
    set geometry($cell) [dict create nf $nf pitch $pitch \
        gate [expr {$w / 2.0 + $gate_offset}] \
        hw [expr {$core_x / 2.0 + $x_to_guard}] hh [expr {$core_y / 2.0 + 0.345}]]

    cellname create $cell
    load $cell
    box values 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 1 viagl 100 viagr 100 viagt 70 viagb 70 \
            viadrn $drain_via viasrc $source_via diffcov $coverage] {
        dict set parameters $key $value
    }
    if {$x_to_guard != 0.425} {
        dict set parameters set_x_to_guard $x_to_guard
    }
    sky130::${generator}_draw $parameters
}

proc size {cell key} {
    global geometry
    return [dict get $geometry($cell) $key]
}

# x of source or drain column k, counted from the left
proc column {cell k} {
    return [expr {($k - [size $cell nf] / 2.0) * [size $cell pitch]}]
}

# x of gate finger i
proc finger {cell i} {
    return [expr {($i - ([size $cell nf] - 1) / 2.0) * [size $cell pitch]}]
}

device si_cell_pj sky130_fd_pr__pfet_01v8 p 16 8 2               ;# MJ1 to MJ12
device si_cell_pjc sky130_fd_pr__pfet_01v8 p 16 1 1              ;# MJC1 to MJC12
device si_cell_pbl sky130_fd_pr__pfet_01v8 p 8 2 2               ;# MBL and MBM
device si_cell_psw sky130_fd_pr__pfet_01v8_lvt p 0.75 0.35 1 1.1 ;# MDP
# The gate switches' diffusion contacts cover 20% of each column, the generator's least,
# because the li that faces the other column is what couples IO into G inside the device.
# At full coverage it gave 0.06 fF for each NMOS switch and 0.04 fF for each PMOS one.
device si_cell_psw_first sky130_fd_pr__pfet_01v8_lvt p 0.75 0.35 1 1.1 +1 -1 20 ;# MSP1
device si_cell_psw_last sky130_fd_pr__pfet_01v8_lvt p 0.75 0.35 1 1.1 -1 +1 20  ;# MSP2
device si_cell_pio sky130_fd_pr__pfet_01v8_lvt p 4 0.35 1 1.1    ;# MOP, MPP
device si_cell_pinv sky130_fd_pr__pfet_01v8 p 1 0.15 1 1.1
device si_cell_nm sky130_fd_pr__nfet_01v8 n 4 4 4                ;# MM1 to MM4 and dummies
device si_cell_nc sky130_fd_pr__nfet_01v8 n 10 0.5 2 1.2         ;# MC
device si_cell_nb sky130_fd_pr__nfet_01v8_lvt n 5 0.5 2 1.2      ;# MB
device si_cell_nbn sky130_fd_pr__nfet_01v8 n 2 2 1               ;# MBN
device si_cell_nsw_first sky130_fd_pr__nfet_01v8_lvt n 0.75 0.15 1 1.1 -1 +1 20 ;# MSN1
device si_cell_nsw_last sky130_fd_pr__nfet_01v8_lvt n 0.75 0.15 1 1.1 +1 -1 20  ;# MSN2
device si_cell_ndum sky130_fd_pr__nfet_01v8_lvt n 0.79 0.15 1 1.1 ;# MDN
device si_cell_nio sky130_fd_pr__nfet_01v8_lvt n 4 0.15 1 1.1    ;# MON, MPN
device si_cell_ninv sky130_fd_pr__nfet_01v8 n 0.42 0.15 1 1.1
# MTP and MTN carry metal1 over half of each column, MID's half at its strap and IO's at the
# other end, which halves the coupling between their columns to 2.5 fF.
device si_cell_ptsw sky130_fd_pr__pfet_01v8_lvt p 4 0.35 4 0.425 -50 +50 ;# MTP
device si_cell_ntsw sky130_fd_pr__nfet_01v8_lvt n 4 0.15 4 0.82 +50 -50  ;# MTN
# MI6P and MI6N share a ring side with MTP and MTN, so they are drawn as wide
device si_cell_pinv_series sky130_fd_pr__pfet_01v8 p 1 0.15 1 1.485
device si_cell_ninv_series sky130_fd_pr__nfet_01v8 n 0.42 0.15 1 1.56

cellname create si_cell_cap
load si_cell_cap
box values 0 0 0 0
set cap_w 16
set cap_l 20
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w $cap_w
dict set parameters l $cap_l
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

# FLOORPLAN
# The J array sits on top. The PMOS row hangs from its bottom ring side at y_pmos and the
# NMOS row stands on the VSS rail at y = 0, so every ring in a row shares that side. Between
# the rows run one metal3 track per net, G lowest and IO highest. Each terminal reaches its
# track on a metal2 stub: PMOS terminals leave downwards, NMOS terminals upwards, and the
# device positions keep stubs of different nets 0.45 um apart.
cellname create si_cell_draft
load si_cell_draft

set y_pmos 31.0
set x_array 12.0
set unit_pitch 20.15
set row_pitch 17.66
set nets {IO BUS VPARK ON ON_B SMP SMP_B SMP_DELAYED SMP_DELAYED_B SMP_LATE VBN PB BO X G}
set index 0
foreach net $nets {
    set track($net) [expr {21.8 - 0.7 * $index}]
    set span($net) {}
    incr index
}

# MID takes the IO slot east of the third J column, and SMP_LATE_B the SMP slot at the
# series switch, where neither IO nor SMP runs.
set track(MID) $track(IO)
set track(SMP_LATE_B) $track(SMP)
set span(MID) {}
set span(SMP_LATE_B) {}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pmos {cell x} {
    global y_pmos
    set y [expr {$y_pmos - [size $cell hh]}]
    place $cell $x $y
    return $y
}

proc nmos {cell x} {
    set y [size $cell hh]
    place $cell $x $y
    return $y
}

proc stub {net x y {direction v}} {
    via1 $x $y $direction
    riser $net $x $y
}

proc riser {net x y} {
    global track span
    set y_track $track($net)
    rect m2 [expr {$x - 0.13}] [expr {min($y, $y_track)}] [expr {$x + 0.13}] [expr {max($y, $y_track)}]
    via2 $x $y_track
    lappend span($net) $x
}

# A small device's gate leaves on one strip (side 1 top, -1 bottom), lengthened sideways
# (direction -1 left, 1 right) past the columns to its via. The unused strip is widened to
# metal1's minimum area, which the generator's strip misses below l = 0.5. A jog moves the
# riser further out on metal2. Without a net only the via is drawn. Gives the riser's x and
# the strip's y.
proc gate_exit {cell x y net side direction {jog 0} {reach ""}} {
    set gate [expr {$y + $side * [size $cell gate]}]
    set other [expr {$y - $side * [size $cell gate]}]
    if {$reach eq ""} {
        set reach [expr {[size $cell hw] - 0.665}]
    }
    set x_end [expr {$x + $direction * ($reach + 0.16)}]
    rect m1 [expr {min($x, $x_end)}] [expr {$gate - 0.115}] [expr {max($x, $x_end)}] [expr {$gate + 0.115}]
    rect m1 [expr {$x - 0.2}] [expr {$other - 0.115}] [expr {$x + 0.2}] [expr {$other + 0.115}]
    set x_via [expr {$x + $direction * $reach}]
    set x_riser [expr {$x_via + $direction * $jog}]
    via1 $x_via $gate h
    if {$net eq ""} {
        return [list $x_via $gate]
    }
    rect m2 [expr {min($x_via, $x_riser) - 0.13}] [expr {$gate - 0.13}] [expr {max($x_via, $x_riser) + 0.13}] [expr {$gate + 0.13}]
    riser $net $x_riser $gate
    return [list $x_riser $gate]
}

proc source_to_ring {cell x y bottom top} {
    set ring [expr {$x - [size $cell hw] + 0.115}]
    set column [expr {$x + [column $cell 0] - 0.115}]
    rect m1 $ring [expr {$y + $bottom}] $column [expr {$y + $top}]
}

# CURRENT SOURCE J
# A unit is MJ (two fingers, drain JU in the middle) and MJC, whose rings share a side. MJ
# sources go to the ring on metal1. VGR is taken from MJ's top strips and VCR from MJC's
# bottom strip onto metal2 lines along each row. IO leaves MJC's drain on a metal4 line over
# the column (see IO LINES).
proc current_unit {x y} {
    set x_cascode [expr {$x + 10.075}]
    place si_cell_pj $x $y
    place si_cell_pjc $x_cascode $y

    rect m1 [expr {$x - 8.745}] [expr {$y - 7.5}] [expr {$x - 8.405}] [expr {$y + 7.5}]
    rect m1 [expr {$x + 8.405}] [expr {$y - 7.5}] [expr {$x + 8.745}] [expr {$y + 7.5}]

    set x_source [expr {$x_cascode + [column si_cell_pjc 0]}]
    via1 $x [expr {$y + 2}]
    via1 $x_source [expr {$y + 2}]
    rect m2 [expr {$x - 0.13}] [expr {$y + 1.84}] [expr {$x_source + 0.13}] [expr {$y + 2.16}]

    set gate [size si_cell_pj gate]
    via1 [expr {$x_cascode + [column si_cell_pjc 1]}] [expr {$y - 2}]
    via2 [expr {$x_cascode + [column si_cell_pjc 1]}] [expr {$y - 2}]
    via1 [expr {$x + [finger si_cell_pj 0]}] [expr {$y + $gate}] h
    via1 [expr {$x + [finger si_cell_pj 1]}] [expr {$y + $gate}] h
    via1 $x_cascode [expr {$y - $gate}] h
}

set collector(VGR) 0.5
set collector(VCR) 1.3
set x_last [expr {$x_array + 3 * $unit_pitch}]
set gate_j [size si_cell_pj gate]
set end(VGR) [expr {$x_last + [finger si_cell_pj 1] + 0.13}]
set end(VCR) [expr {$x_last + 10.075 + 0.13}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$y_pmos + [size si_cell_pj hh] + $row * $row_pitch}]
    for {set unit 0} {$unit < 4} {incr unit} {
        current_unit [expr {$x_array + $unit * $unit_pitch}] $y
    }
    set line(VGR,$row) [expr {$y + $gate_j}]
    set line(VCR,$row) [expr {$y - $gate_j}]
    set line(IO,$row) [expr {$y - 2}]
    foreach net {VGR VCR} {
        rect m2 $collector($net) [expr {$line($net,$row) - 0.16}] $end($net) [expr {$line($net,$row) + 0.16}]
        via2 $collector($net) $line($net,$row)
    }
}

# Side strips of rings stacked in a column stop short of the band they share, so they are
# joined over the whole array.
for {set side 0} {$side < 9} {incr side} {
    set x [expr {$x_array - 8.86 + ($side / 2) * $unit_pitch + ($side % 2) * 17.72}]
    rect m1 [expr {$x - 0.115}] [expr {$y_pmos - 0.115}] [expr {$x + 0.115}] [expr {$y_pmos + 3 * $row_pitch + 0.115}]
}

foreach net {VGR VCR} {
    rect m3 [expr {$collector($net) - 0.2}] [expr {$line($net,0) - 0.165}] [expr {$collector($net) + 0.2}] [expr {$line($net,2) + 0.165}]
}

# INVERTERS
# The NMOS half sits 1.7 um right of the PMOS half so that their stubs interleave.
proc inverter {x input output} {
    set y [pmos si_cell_pinv $x]
    gate_exit si_cell_pinv $x $y $input -1 -1
    source_to_ring si_cell_pinv $x $y -0.5 0.5
    stub $output [expr {$x + [column si_cell_pinv 1]}] $y

    set x [expr {$x + 1.7}]
    set y [nmos si_cell_ninv $x]
    gate_exit si_cell_ninv $x $y $input 1 -1
    source_to_ring si_cell_ninv $x $y -0.21 0.16
    stub $output [expr {$x + [column si_cell_ninv 1]}] $y
}

set index 0
foreach {input output} {SMP SMP_B SMP_B SMP_DELAYED SMP_DELAYED SMP_DELAYED_B SMP_DELAYED_B SMP_LATE ON ON_B} {
    inverter [expr {5.0 + 3.4 * $index}] $input $output
    incr index
}

# BOOSTER
# MBL and MBM share their source column; MBM's drain joins the gate strips.
set x 40.6
set y [pmos si_cell_pbl $x]
rect m1 [expr {$x + 2.0}] [expr {$y + 3.9}] [expr {$x + 2.405}] [expr {$y + 4.435}]
rect m1 [expr {$x - 0.165}] [expr {$y + 4.205}] [expr {$x + 0.165}] [expr {$y + 4.435}]
via1 $x [expr {$y + 2}]
rect m2 [expr {$x - 0.13}] [expr {$y + 2}] [expr {$x + 0.13}] $y_pmos
via1 $x $y_pmos
stub BO [expr {$x + [column si_cell_pbl 0]}] [expr {$y - 3.5}]
stub PB [expr {$x + [column si_cell_pbl 2]}] [expr {$y - 3.5}]

# MBN
set x 24.25
set y [nmos si_cell_nbn $x]
rect m1 [expr {$x - 1.6}] [expr {$y - 0.9}] [expr {$x - 1.26}] [expr {$y + 0.9}]
stub VBN [expr {$x - 0.5}] [expr {$y + [size si_cell_nbn gate]}] h
stub PB [expr {$x + [column si_cell_nbn 1]}] $y

# MB, sources on both outer columns
set x 35.97
set y [nmos si_cell_nb $x]
set gate [expr {$y + [size si_cell_nb gate]}]
rect m1 [expr {$x - 1.51}] [expr {$gate - 0.115}] [expr {$x + 0.165}] [expr {$gate + 0.115}]
rect m1 [expr {$x - 2.02}] [expr {$y - 2.3}] [expr {$x - 0.905}] [expr {$y + 2.3}]
rect m1 [expr {$x + 0.905}] [expr {$y - 2.3}] [expr {$x + 2.02}] [expr {$y + 2.3}]
stub X [expr {$x - 1.35}] $gate h
stub BO $x $y

# MC, drain IO in the middle
set x 41.01
set y [nmos si_cell_nc $x]
set gate [expr {$y + [size si_cell_nc gate]}]
rect m1 [expr {$x - 0.165}] [expr {$gate - 0.115}] [expr {$x + 1.51}] [expr {$gate + 0.115}]
stub X [expr {$x + [column si_cell_nc 0]}] $y
stub IO $x $y
stub X [expr {$x + [column si_cell_nc 2]}] $y
stub BO [expr {$x + 1.35}] $gate h

# MEMORY DEVICE
# Two rows of dummy, MM, MM, dummy with a shared ring side, so the four MM fingers are placed
# about one centre. Outer columns and dummy gates go to the ring on metal1, inner sources on
# short metal2 stubs. G and X run up through both rows on metal2 to their tracks.
set x_memory 53.065
set y_lower [size si_cell_nm hh]
set y_shared [expr {2 * [size si_cell_nm hh]}]
set y_upper [expr {3 * [size si_cell_nm hh]}]
set y_top [expr {4 * [size si_cell_nm hh]}]
set gate_m [size si_cell_nm gate]
foreach y [list $y_lower $y_upper] {
    place si_cell_nm $x_memory $y
}

foreach side {-1 1} {
    set ring [expr {$x_memory + $side * [size si_cell_nm hw]}]
    rect m1 [expr {$ring - 0.115}] -0.115 [expr {$ring + 0.115}] [expr {$y_top + 0.115}]
    foreach y [list $y_lower $y_upper] {
        set column_x [expr {$x_memory + $side * [column si_cell_nm 4]}]
        set ring_x [expr {$ring - $side * 0.115}]
        rect m1 [expr {min($column_x, $ring_x)}] [expr {$y - 1.8}] [expr {max($column_x, $ring_x)}] [expr {$y + 1.8}]
    }

    set x_outer [expr {$x_memory + $side * 8.0}]
    set x_inner [expr {$x_memory + $side * 5.0}]
    rect m1 [expr {min($x_outer, $x_inner)}] [expr {$y_lower + $gate_m + 0.115}] [expr {max($x_outer, $x_inner)}] [expr {$y_shared - 0.115}]
    rect m1 [expr {min($x_outer, $x_inner)}] [expr {$y_shared + 0.115}] [expr {max($x_outer, $x_inner)}] [expr {$y_upper - $gate_m - 0.115}]

    set x_source [expr {$x_memory + $side * [column si_cell_nm 3]}]
    via1 $x_source $y_lower
    via1 $x_source 0 h
    rect m2 [expr {$x_source - 0.13}] 0 [expr {$x_source + 0.13}] $y_lower
    via1 $x_source $y_upper
    via1 $x_source $y_top h
    rect m2 [expr {$x_source - 0.13}] $y_upper [expr {$x_source + 0.13}] $y_top

    set x_gate [expr {$x_memory + $side * [finger si_cell_nm 2]}]
    via1 $x_gate [expr {$y_upper + $gate_m}] h
    stub G $x_gate [expr {$y_lower + $gate_m}] h
}
via1 $x_memory $y_upper
stub X $x_memory $y_lower

# GATE SWITCH
# Each half reads MSx1, dummy, MSx2 from left to right, with MID on the outer columns. The G
# columns of a half join on a metal2 strip, and one G line comes out of each half to a metal4
# link below the tracks, which meets the G track west of the NMOS stubs. The PMOS half's line
# is metal4 at x_gate, midway between MDN's control riser and MSP2's MID stub, and the NMOS
# half's is metal2 from the middle of MDN. MSx2's gate joins MSx1's riser on a metal1 strap
# outside the rings, so the control tracks of the gate switch end before x_gate.
# Each switch has a single contact at the end of each column, MID at the end its stub leaves
# from and G at the other end with the G strip. MID carries the sample until the series switch
# opens, so a kick from SMP_DELAYED, whose edge ends the sample while the PMOS switch still
# conducts, reaches G through it at about 0.13% of doubled slope per fF. MSN1's riser is
# therefore jogged away from its MID stub.
# The held gate also takes a kick from every control edge that follows the sample, about 0.5%
# of doubled and 1.8% of stored slope per fF at -40 C: SMP_DELAYED and SMP_LATE fall and
# SMP_DELAYED_B rises. The wiring gives about 0.3 fF from G to each of them, so the falling
# edges would win. MDN's riser is jogged to 1.5 um from the NMOS G line, which brings its
# coupling to 0.72 fF and the sum to 0.14 fF on the rising side. That also covers the stored
# residue's error in the schematic, which leans the other way. Each 0.1 um of jog moves the
# stored residue by about 0.02%.
proc switch_half {first last dummy x y_of gate_net dummy_net exit x_gate y_link jog_first jog_dummy} {
    set y [$y_of $first $x]
    set y_io [expr {$y + $exit * 0.2}]
    set y_g [expr {$y - $exit * 0.2}]
    set x_riser [lindex [gate_exit $first $x $y $gate_net $exit -1 $jog_first] 0]
    stub MID [expr {$x + [column $first 0]}] $y_io
    set x_first [expr {$x + [column $first 1]}]
    via1 $x_first $y_g

    set x [expr {$x + 5.2}]
    set y_dummy [$y_of $dummy $x]
    gate_exit $dummy $x $y_dummy $dummy_net $exit -1 $jog_dummy
    set x_line $x
    rect m1 [expr {$x + [column $dummy 0] - 0.115}] [expr {$y_dummy - 0.36}] [expr {$x + [column $dummy 1] + 0.115}] [expr {$y_dummy + 0.36}]
    via1 $x [expr {$y_dummy - $exit * 0.2}]

    set x [expr {$x + 5.2}]
    $y_of $last $x
    lassign [gate_exit $last $x $y "" $exit -1] x_via gate
    set y_strap [expr {$y + $exit * ([size $last hh] + 0.48)}]
    rect m2 [expr {$x_via - 0.13}] [expr {min($gate, $y_strap)}] [expr {$x_via + 0.13}] [expr {max($gate, $y_strap)}]
    via1 $x_via $y_strap h
    via1 $x_riser $y_strap h
    rect m1 $x_riser [expr {$y_strap - 0.115}] $x_via [expr {$y_strap + 0.115}]
    set x_last [expr {$x + [column $last 0]}]
    via1 $x_last $y_g
    set x_mid [expr {$x + [column $last 1]}]
    stub MID $x_mid $y_io

    rect m2 [expr {$x_first - 0.13}] [expr {$y_g - 0.13}] [expr {$x_last + 0.13}] [expr {$y_g + 0.13}]
    if {$y < $y_link} {
        rect m2 [expr {$x_line - 0.13}] $y_g [expr {$x_line + 0.13}] $y_link
        set y_stack $y_link
    } else {
        set x_line $x_gate
        rect m4 [expr {$x_line - 0.165}] $y_link [expr {$x_line + 0.165}] $y_g
        set y_stack $y_g
    }
    via2 $x_line $y_stack
    via3 $x_line $y_stack
    rect m3 [expr {$x_line - 0.25}] [expr {$y_stack - 0.25}] [expr {$x_line + 0.25}] [expr {$y_stack + 0.25}]
    return [list $x $x_mid $y_io]
}

# The PMOS rings meet the J array's ring contacts, so x_switch is not free. At 64.65 um their
# mcon strips came closer than 0.19 um (mcon.2). The PMOS riser carries SMP_DELAYED_B, which
# switches after both switches are open, and is jogged only to clear the NMOS one. The NMOS
# half sits 1.33 um east of the PMOS half, which leaves room for MTN east of MSN2.
set x_switch 66.25
set x_link 64.0
set y_link 10.3
set x_gate [expr {$x_switch + 8.46}]
lassign [switch_half si_cell_nsw_first si_cell_nsw_last si_cell_ndum [expr {$x_switch + 1.33}] nmos \
    SMP_DELAYED SMP_DELAYED_B 1 $x_gate $y_link 1.5 0.95] x_msn2 x_mid_n y_mid_n
lassign [switch_half si_cell_psw_first si_cell_psw_last si_cell_psw $x_switch pmos \
    SMP_DELAYED_B SMP_LATE -1 $x_gate $y_link 1.2 0] x_msp2 x_mid_p y_mid_p
rect m4 [expr {$x_link - 0.15}] $y_link [expr {$x_gate + 0.15}] [expr {$y_link + 0.3}]
rect m4 [expr {$x_link - 0.15}] $y_link [expr {$x_link + 0.15}] $track(G)
via3 $x_link $track(G)
lappend span(G) $x_link

# SERIES SWITCH
# MID on the even columns, strapped on metal2 to the gate switch's MID contact, and IO on the
# odd ones, strapped east to the last J column's line.
proc series_straps {cell x y_mid x_mid y_io x_io} {
    foreach k {0 2 4} {
        via1 [expr {$x + [column $cell $k]}] $y_mid
    }
    rect m2 [expr {$x_mid - 0.13}] [expr {$y_mid - 0.13}] [expr {$x + [column $cell 4] + 0.13}] [expr {$y_mid + 0.13}]
    foreach k {1 3} {
        via1 [expr {$x + [column $cell $k]}] $y_io
    }
    rect m2 [expr {$x + [column $cell 1] - 0.13}] [expr {$y_io - 0.13}] [expr {$x_io + 0.14}] [expr {$y_io + 0.13}]
    via2 $x_io $y_io
    via3 $x_io $y_io
    rect m3 [expr {$x_io - 0.25}] [expr {$y_io - 0.25}] [expr {$x_io + 0.25}] [expr {$y_io + 0.25}]
}

# MTP hangs from the J array east of MSP2 with MI6P hung below it, and MTN stands east of
# MSN2 with MI6N on top, each pair sharing a ring side. Their outer columns are MID, joined
# on metal2 to the MID contact of MSP2 or MSN2. IO leaves them eastwards to the last J
# column's line at x_io_east, which comes down past the tracks, so IO meets MID only inside
# the two devices and never runs beside G.
set x_io_east [expr {$x_array + 3 * $unit_pitch + 10.075 + [column si_cell_pjc 1]}]

# MTP, gate strip along the bottom contacts, MI6P's output on it
set x_tp [expr {$x_msp2 + [size si_cell_psw hw] + 0.47 + [size si_cell_ptsw hw]}]
set y [pmos si_cell_ptsw $x_tp]
set gate [expr {$y - [size si_cell_ptsw gate]}]
set x_from [expr {$x_tp + [finger si_cell_ptsw 0] - 0.155}]
set x_to [expr {$x_tp + [finger si_cell_ptsw 3] + 0.155}]
rect m1 $x_from [expr {$gate - 0.115}] $x_to [expr {$gate + 0.115}]
set top [expr {$y + [size si_cell_ptsw gate]}]
rect m1 $x_from [expr {$top - 0.115}] $x_to [expr {$top + 0.115}]
series_straps si_cell_ptsw $x_tp $y_mid_p $x_mid_p [expr {$y - 1.17}] $x_io_east

set y_inv [expr {$y - [size si_cell_ptsw hh] - [size si_cell_pinv_series hh]}]
place si_cell_pinv_series $x_tp $y_inv
gate_exit si_cell_pinv_series $x_tp $y_inv SMP_LATE -1 -1
source_to_ring si_cell_pinv_series $x_tp $y_inv -0.5 0.5
set x_out [expr {$x_tp + [column si_cell_pinv_series 1]}]
via1 $x_out $y_inv
via1 $x_out $gate h
riser SMP_LATE_B $x_out $gate

# The side strips of stacked rings stop short of the side they share, so they are joined.
# Over MTP the J array's bottom ring side is filled in on metal1, where the ring corners
# otherwise leave slivers against it.
set bottom [expr {$y_inv - [size si_cell_pinv_series hh]}]
foreach side {-1 1} {
    set ring [expr {$x_tp + $side * [size si_cell_ptsw hw]}]
    rect m1 [expr {$ring - 0.115}] [expr {$bottom - 0.115}] [expr {$ring + 0.115}] [expr {$y_pmos + 0.115}]
}
rect m1 [expr {$x_tp - [size si_cell_ptsw hw] - 0.115}] [expr {$y_pmos - 0.115}] [expr {$x_tp + [size si_cell_ptsw hw] + 0.115}] [expr {$y_pmos + 0.115}]

# MTN, gate strips on both ends joined west of the columns
set x_tn [expr {$x_msn2 + [size si_cell_nsw_last hw] + 0.47 + [size si_cell_ntsw hw]}]
set y [nmos si_cell_ntsw $x_tn]
set x_join [expr {$x_tn - 1.5}]
set bottom [expr {$y - [size si_cell_ntsw gate]}]
set top [expr {$y + [size si_cell_ntsw gate]}]
rect m1 [expr {$x_join - 0.115}] [expr {$bottom - 0.115}] [expr {$x_tn + [finger si_cell_ntsw 2] + 0.145}] [expr {$bottom + 0.115}]
rect m1 [expr {$x_join - 0.115}] [expr {$top - 0.115}] [expr {$x_tn + [finger si_cell_ntsw 3] + 0.145}] [expr {$top + 0.115}]
rect m1 [expr {$x_join - 0.115}] [expr {$bottom - 0.115}] [expr {$x_join + 0.115}] [expr {$top + 0.115}]
via1 $x_join $y
set y_io_n [expr {$y + 1.5}]
series_straps si_cell_ntsw $x_tn $y_mid_n $x_mid_n $y_io_n $x_io_east

# MI6N, its gate via on MTN's join so that one riser serves both
set y_inv [expr {2 * [size si_cell_ntsw hh] + [size si_cell_ninv_series hh]}]
place si_cell_ninv_series $x_tn $y_inv
gate_exit si_cell_ninv_series $x_tn $y_inv SMP_LATE 1 -1 0 1.5
rect m2 [expr {$x_join - 0.13}] $y [expr {$x_join + 0.13}] [expr {$y_inv + [size si_cell_ninv_series gate]}]
source_to_ring si_cell_ninv_series $x_tn $y_inv -0.21 0.16
stub SMP_LATE_B [expr {$x_tn + [column si_cell_ninv_series 1]}] $y_inv
set top [expr {$y_inv + [size si_cell_ninv_series hh]}]
foreach side {-1 1} {
    set ring [expr {$x_tn + $side * [size si_cell_ntsw hw]}]
    rect m1 [expr {$ring - 0.115}] -0.115 [expr {$ring + 0.115}] [expr {$top + 0.115}]
}

# IO CHANGEOVER
proc changeover {cell x y_of gate_net outer_net exit} {
    set y [$y_of $cell $x]
    gate_exit $cell $x $y $gate_net $exit -1
    stub $outer_net [expr {$x + [column $cell 0]}] $y
    stub IO [expr {$x + [column $cell 1]}] $y
}

changeover si_cell_nio 28.2 nmos ON BUS 1      ;# MON
changeover si_cell_nio 31.6 nmos ON_B VPARK 1  ;# MPN
changeover si_cell_pio 29.9 pmos ON_B BUS -1   ;# MOP
changeover si_cell_pio 33.5 pmos ON VPARK -1   ;# MPP

# HOLD CAPACITOR
# Above the memory device, over the PMOS row and up between two columns of the J array. Its
# plate must stay 1.34 um from any other metal3, which sets its bottom above the IO track and
# its width between the IO lines, so it grows upwards only. The top plate comes down to the G
# track on metal4, and the bottom plate's metal4 strip to the memory device's upper ring side.
set x_cap [expr {$x_memory + 0.3}]
set y_cap [expr {23.5 + $cap_l / 2.0}]
set y_cap_bottom [expr {$y_cap - $cap_l / 2.0}]
place si_cell_cap $x_cap $y_cap

set x_drop 52.0
rect m4 [expr {$x_drop - 0.15}] $track(G) [expr {$x_drop + 0.15}] [expr {$y_cap_bottom + 0.7}]
via3 $x_drop $track(G)
lappend span(G) $x_drop

set x_strip [expr {$x_cap + $cap_w / 2.0 + 0.67}]
set x_tie 59.0
rect m4 [expr {$x_strip - 0.24}] [expr {$y_top - 0.24}] [expr {$x_strip + 0.24}] $y_cap_bottom
rect m4 $x_tie [expr {$y_top - 0.24}] [expr {$x_strip + 0.24}] [expr {$y_top + 0.24}]
via3 $x_tie $y_top
via2 $x_tie $y_top
rect m3 [expr {$x_tie - 0.25}] [expr {$y_top - 0.25}] [expr {$x_tie + 0.25}] [expr {$y_top + 0.25}]
via1 $x_tie $y_top h

# IO LINES
# IO rises from its track to the J array on metal4 over a VDD metal3 plane that covers the
# array, so the lines do not see the MJ gates. On metal3 they coupled 9.1 fF into VGR, which
# kicks the J bias of every cell. Around the hold capacitor the plane is cut back from the IO
# line west of it to the via holes of the one east of it, which clears capm.11 and capm.2b.
# The last line leaves the track to MID and comes down to the series switch instead. It joins
# the line before it over the middle row.
set x_io {}
for {set unit 0} {$unit < 4} {incr unit} {
    lappend x_io [expr {$x_array + $unit * $unit_pitch + 10.075 + [column si_cell_pjc 1]}]
}
set x_plane_west [expr {$x_array - 8.86}]
set x_plane_east [expr {[lindex $x_io end] - 0.7}]
set y_plane_top [expr {$y_pmos + 3 * $row_pitch}]
set x_cut_west [lindex $x_io 1]
set x_cut_east [expr {[lindex $x_io 2] + 0.7}]
set y_cut_top [expr {$y_cap + $cap_l / 2.0 + 1.6}]
rect m3 $x_plane_west $y_pmos $x_plane_east $y_plane_top
box [um $x_cut_west] [um $y_pmos] [um $x_cut_east] [um $y_cut_top]
erase m3

foreach x $x_io {
    if {$x == $x_io_east} {
        rect m4 [expr {$x - 0.15}] [expr {$y_io_n - 0.165}] [expr {$x + 0.15}] [expr {$line(IO,2) + 0.165}]
    } else {
        via3 $x $track(IO)
        rect m4 [expr {$x - 0.15}] $track(IO) [expr {$x + 0.15}] [expr {$line(IO,2) + 0.165}]
        lappend span(IO) $x
    }

    # via holes and plane ties to the ring side west of the column
    for {set row 0} {$row < 3} {incr row} {
        set y $line(IO,$row)
        box [um [expr {$x - 0.7}]] [um [expr {$y - 0.7}]] [um [expr {$x + 0.7}]] [um [expr {$y + 0.7}]]
        erase m3
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via2 $x $y
        via3 $x $y

        set x_tie [expr {$x - 1.86}]
        set y_tie [expr {$y + 6.0}]
        if {$x_tie > $x_cut_west && $x_tie < $x_cut_east && $y_tie < $y_cut_top} {
            continue
        }
        via1 $x_tie $y_tie
        via2 $x_tie $y_tie
    }
}

set x_west [lindex $x_io end-1]
rect m4 [expr {$x_west - 0.15}] [expr {$line(IO,1) - 0.15}] [expr {$x_io_east + 0.15}] [expr {$line(IO,1) + 0.15}]

# G TRACK SHIELD
# East of the memory device no track runs between G and the switch control lines, so a VSS
# metal3 line in the empty slot above G screens them. It is tied to the bottom plate's
# metal4 strip.
set y_shield [expr {$track(G) + 1.75}]
set x_screen 43.75
rect m3 [expr {$x_screen - 0.165}] [expr {$y_shield - 0.165}] [expr {$x_link + 1.0}] [expr {$y_shield + 0.165}]
via3 $x_strip $y_shield

# IO SHIELDS
# VSS metal4 strips run up both sides of the hold capacitor, between its top plate and the
# J array's IO lines. East of the changeover no track runs between IO and the switch controls,
# so a VSS metal3 line at y_screen fills that slot. A metal2 line hanging from it down to
# MSN1's ring stands between MSN1's MID stub and its control riser.
set y_cap_top [expr {$y_cap + $cap_l / 2.0}]
rect m4 [expr {$x_strip - 0.24}] $y_cap_bottom [expr {$x_strip + 0.24}] $y_cap_top
rect m4 [expr {$x_screen - 0.24}] [expr {$y_shield - 0.165}] [expr {$x_screen + 0.24}] $y_cap_top
via3 $x_screen $y_shield

set y_screen 20.05
rect m3 36.0 [expr {$y_screen - 0.165}] 84.0 [expr {$y_screen + 0.165}]
via3 $x_strip $y_screen
via3 $x_screen $y_screen
set y_ring [expr {2 * [size si_cell_nsw_first hh]}]
rect m2 66.67 [expr {$y_ring + 0.5}] 66.93 $y_screen
via2 66.8 $y_screen

# VSS plate under the G link where it crosses MSN1's MID stub and control riser
via2 66.8 $y_link
rect m3 64.75 [expr {$y_link - 2.3}] 70.0 [expr {$y_link + 1.3}]

# TRACKS AND PORTS
foreach net {BUS VPARK ON SMP VBN} {
    lappend span($net) 0.4
}
# The IO track passes on a metal2 bridge under the hold capacitor, where the G drop crosses
# it, and MID under the PMOS G line, each with a VSS metal3 plate above that hangs from the
# shield line. Crossing the G drop directly on metal3 put about 0.1 fF between G and IO, and
# the metal3 track under the capacitor had 0.05 fF of fringe to its top plate. The bridge
# starts east of the PB stub and of the shield's via at x_screen.
set bridges(IO) [list [expr {[lindex $x_io 1] + 0.9}] [lindex $x_io 2]]
set bridges(MID) [list [expr {$x_gate - 1.5}] [expr {$x_gate + 1.5}]]
set bridges(SMP_LATE) $bridges(MID)
foreach net [concat $nets MID SMP_LATE_B] {
    set xs [lsort -real $span($net)]
    set y $track($net)
    set x_from [expr {[lindex $xs 0] - 0.165}]
    if {[info exists bridges($net)]} {
        foreach {x_west x_east} $bridges($net) {
            rect m3 $x_from [expr {$y - 0.165}] [expr {$x_west + 0.165}] [expr {$y + 0.165}]
            via2 $x_west $y
            via2 $x_east $y
            rect m2 $x_west [expr {$y - 0.13}] $x_east [expr {$y + 0.13}]
            set y_low [expr {min($y_screen - 0.165, $y - 0.3)}]
            set y_high [expr {max($y_screen - 0.165, $y + 0.2)}]
            rect m3 [expr {$x_west + 0.63}] $y_low [expr {$x_east - 0.63}] $y_high
            set x_from [expr {$x_east - 0.165}]
        }
    }
    set x_to [expr {max([lindex $xs end] + 0.165, $x_from + 0.75)}]
    rect m3 $x_from [expr {$y - 0.165}] $x_to [expr {$y + 0.165}]
}

rect m1 3.4 -0.115 [expr {$x_tn + [size si_cell_ntsw hw]}] 0.115

pin VDD m1 [expr {$x_array - 8.86}] [expr {$y_pmos + 2 * $row_pitch + 8.83}]
pin VSS m1 3.6 0
foreach net {BUS VPARK ON SMP VBN} {
    pin $net m3 0.5 $track($net)
}
pin VGR m3 $collector(VGR) $line(VGR,1)
pin VCR m3 $collector(VCR) $line(VCR,1)
pin IO m3 [lindex [lsort -real $span(IO)] 0] $track(IO) 0
pin G m3 $x_drop $track(G) 0
pin X m3 $x_memory $track(X) 0
pin MID m3 [lindex [lsort -real $span(MID)] 0] $track(MID) 0

# FLAT OUTPUT
# Neighbouring rings overlap, and Magic accepts overlapping contacts only within one cell.
select top cell
flatten si_cell
load si_cell
gds write si_cell
quit -noprompt
