# LEIRA-DRIVE output stage, drawn by Magic from the kit's PCells in build/layout/cells
#
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> output_stage.tcl
# Coordinates are um. The N half mirrors the P half about x = 42.5, the centre of the pair row.
#
# Current ratings, SG13G2 Process Specification Rev. 1.2 (11 years at 105 C): section 2.8
# rates rppd at 1.2 mA per um of width, and section 2.15 gives Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um, TopMetal1 15 mA/um, Contact 0.3 mA, Via1 to Via4 0.4 mA and TopVia1 1.4 mA
# per cut.

set axis 85.0
set mirrored 0

proc mx {x} {
    global axis mirrored
    if {$mirrored} { return [expr {$axis - $x}] }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# place a cell by its origin; span is the width over which the cell is symmetric,
# so a mirrored copy lands on the same footprint seen from the other side
proc place {cell x y {span 0}} {
    global mirrored
    if {$mirrored} { set x [expr {[mx $x] - $span}] }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    set x [mx $x]
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# kit PCells, kept as drawn
gds readonly true
foreach file [lsort [glob cells/*.gds]] { gds read $file }
load output_stage -silent
drc off

set emitter_pitch 1.85

# output pair: one row of Nx=4 units, common centroid A B B A B A A B
# A = XQPA (base FP, collector OUTN), B = XQPB (base FN, collector OUTP)
# Units share their substrate rings, so the pitch is 11.35 rather than the 12.25 cell width.
set unit_pitch 11.35
set order {A B B A B A A B}

# TopMetal1 output buses at their minimum width, spaced well apart to keep OUTP-OUTN coupling low
set outn_bus {4.6 6.24}
set outp_bus {10.6 12.24}
set outn_via_top [expr {[lindex $outn_bus 1] - 0.32}]
set outp_via_top [expr {[lindex $outp_bus 1] - 0.32}]

for {set i 0} {$i < 8} {incr i} {
    set x [expr {$i * $unit_pitch}]
    set side [lindex $order $i]
    place npn13g2_nx4 $x 0

    # emitter band down to the tail plate, kept off the collector stack's height
    rect metal3 [expr {$x - 0.9}] -0.75 [expr {$x + 6.45}] 0.25
    rect via2 [expr {$x - 0.85}] -0.7 [expr {$x + 6.4}] 0.2
    rect via3 [expr {$x + 0.5}] -0.7 [expr {$x + 5.5}] 0.2
    rect metal4 [expr {$x + 0.45}] -10.6 [expr {$x + 5.55}] 0.25

    # collector stack to a Metal5 strap and TopVia1 onto its output bus
    stack {via1 via2 via3 via4} [expr {$x - 0.85}] 1.04 [expr {$x + 6.4}] 1.44
    if {$side eq "A"} { set top $outn_via_top } else { set top $outp_via_top }
    rect metal5 [expr {$x + 0.8}] 1.04 [expr {$x + 5.0}] $top
    rect via5 [expr {$x + 0.8}] [expr {$top - 1.0}] [expr {$x + 5.0}] $top

    # base stub to its bus
    rect via1 [expr {$x + 2.5}] -1.245 [expr {$x + 2.79}] -1.035
    if {$side eq "A"} {
        rect metal2 [expr {$x + 2.5}] -4.3 [expr {$x + 2.79}] -1.035
    } else {
        rect metal2 [expr {$x + 2.5}] -2.3 [expr {$x + 2.79}] -1.035
        rect via2 [expr {$x + 2.5}] -2.3 [expr {$x + 2.79}] -2.01
        rect metal3 [expr {$x + 2.5}] -5.0 [expr {$x + 2.79}] -2.01
    }
}

# tail plate, base buses, output buses
rect metal4 -0.5 -10.6 86.5 -6.2
rect metal2 -8.35 -4.3 86.0 -3.8
rect metal3 -0.9 -5.0 95.0 -4.5
rect metal6 -0.4 [lindex $outn_bus 0] 85.4 [lindex $outn_bus 1]
rect metal6 -0.4 [lindex $outp_bus 0] 85.4 [lindex $outp_bus 1]
pin OUTN metal6 42.5 5.42
pin OUTP metal6 42.5 11.42

# Back-terminations, 50 ohm rppd 10 um wide from each output to the VBT bar. Every via and
# metal between the output bus and the bar is drawn for at least 15 mA, and each termination
# lands on its bus through a TopVia1 array of its own, clear of the collector straps.
set termination_y 14.0
set out_head [expr {$termination_y - 0.28}]
set vbt_head [expr {$termination_y + 1.935}]

# Via1 to Via4 stacked over a head, centred on its contact bar. Metal1 runs out over the
# resistor body on one side, so the current reaches the bar from both of its long edges.
proc head_stack {x y} {
    stack {metal1 metal2 metal3 metal4 metal5} [expr {$x + 0.05}] [expr {$y - 0.7}] [expr {$x + 9.95}] [expr {$y + 0.7}]
    stack {via1 via2 via3 via4} [expr {$x + 0.1}] [expr {$y - 0.65}] [expr {$x + 9.9}] [expr {$y + 0.65}]
}

# XRTN over unit 3, its Metal5 drop passing under the OUTP bus to a tab on the OUTN bus
place rppd_w10_l1p655 32.05 $termination_y
head_stack 32.05 $out_head
head_stack 32.05 $vbt_head
rect metal5 32.1 6.2 42.0 $out_head
rect metal6 31.83 [lindex $outn_bus 0] 42.27 8.9
rect via5 32.15 6.3 41.95 8.58

# XRTP over unit 4, its TopVia1 array on a tab of the OUTP bus under the OUTP head
place rppd_w10_l1p655 43.4 $termination_y
head_stack 43.4 $out_head
head_stack 43.4 $vbt_head
rect metal5 43.45 12.2 53.35 $out_head
rect metal6 43.18 [lindex $outp_bus 0] 53.62 14.69
rect via5 43.5 12.3 53.3 14.37

rect metal5 32.1 [expr {$vbt_head - 0.7}] 53.35 20.3
pin VBT metal5 42.7 18.0

# tail bleed, TAIL to VSS
place rppd_w1_l4p4 81.0 -13.53
stack {via1 via2 via3} 81.1 -8.95 81.9 -8.69
rect via1 81.1 -13.94 81.9 -13.68
rect metal2 79.0 -14.0 81.95 -13.62

# tail rows under the pair, centred on its axis: cascode rows below the tail plate, then
# the mirror rows, with one substrate tie strip under every row
set centre [expr {$axis / 2}]
set row_pitch 3.8
set cascode_top -14.4
set cascode_rows 5
set mirror_top [expr {$cascode_top - $cascode_rows * $row_pitch}]
set mirror_rows 12
set mirror_bottom [expr {$mirror_top - ($mirror_rows - 1) * $row_pitch}]
set floor [expr {$mirror_bottom - 5.6}]

# follower columns, drawn for P and mirrored for N
set fx -25.35
set sx [expr {$fx + 1.0}]
set sink_rows {-11.2 -18.7}

foreach half {P N} {
    set mirrored [expr {$half eq "N"}]

    # follower, collector to the VCC strap
    place npn13g2_nx10 $fx 0 [expr {9 * $emitter_pitch}]
    stack {via1 via2 via3 via4} [expr {$fx - 0.85}] 1.04 [expr {$fx + 17.5}] 1.44
    rect metal5 $fx 1.04 [expr {$fx + 16.6}] 25.0

    # Substrate contacts on the follower ring and on the pair rings, joined by a Metal1 plate
    # in the gap between them and taken down to the VSS line on Metal2
    set middle [expr {$axis / 2}]
    rect psc [expr {$fx + 19.4}] -2.8 [expr {$fx + 19.7}] 3.25
    rect psc -3.05 -2.8 -2.75 3.25
    rect psc -3.05 -3.03 $middle -2.73
    rect metal1 [expr {$fx + 19.35}] -6.6 -2.7 3.3
    rect metal1 -2.7 -3.1 $middle -2.66
    rect metal2 -6.0 -10.1 -0.6 -5.3
    rect metal2 -2.6 -11.5 -0.6 -10.1
    rect via1 -5.9 -6.5 -2.8 -5.4

    # emitter plate, the follower output, down to the collector stoppers
    rect metal2 [expr {$fx - 0.925}] -5.9 [expr {$fx + 17.575}] 0.77
    if {$half eq "N"} { rect via2 [expr {$fx + 15.5}] -4.97 [expr {$fx + 17.5}] -4.53 }

    # base stopper, 25 ohm, from the input pin to the follower base strip
    place rppd_w8_l0p5 [expr {$fx - 11.9}] -1.89 8.0
    rect metal1 [expr {$fx - 4.5}] -1.26 [expr {$fx - 0.975}] -1.02
    rect metal1 [expr {$fx - 11.88}] -2.32 [expr {$fx - 3.92}] -2.02
    pin IN$half metal1 [expr {$fx - 7.9}] -2.17

    # emitter bleed to VSS
    place rppd_w1_l7 [expr {$fx - 6.5}] -10.48 1.0
    rect via1 [expr {$fx - 6.4}] -3.33 [expr {$fx - 5.6}] -3.07
    rect metal2 [expr {$fx - 6.45}] -3.38 [expr {$fx - 0.9}] -3.02
    rect via1 [expr {$fx - 6.4}] -10.89 [expr {$fx - 5.6}] -10.63
    rect metal2 [expr {$fx - 8.0}] -10.94 [expr {$fx - 5.55}] -10.58
    rect metal2 [expr {$fx - 8.0}] $floor [expr {$fx - 7.0}] -10.58

    # collector stoppers, 20 ohm each, follower side on top
    foreach x [list [expr {$fx - 2.5}] [expr {$fx + 8.3}]] {
        place rppd_w10_l0p5 $x -6.5 10.0
        rect via1 [expr {$x + 0.1}] -5.85 [expr {$x + 9.9}] -5.59
    }

    # CP1 on Metal2, CP2 on Metal3 over the first sink
    rect via1 [expr {$fx + 2.0}] -6.91 [expr {$fx + 6.0}] -6.65
    rect metal2 [expr {$fx + 2.0}] -10.16 [expr {$fx + 6.0}] -6.65
    stack {via1 via2} [expr {$fx + 10.0}] -6.91 [expr {$fx + 14.0}] -6.65
    rect metal3 [expr {$fx + 10.0}] [expr {[lindex $sink_rows 1] + 1.04}] [expr {$fx + 14.0}] -6.65

    # sinks, Nx=8 on VBN, each with its 50 ohm emitter resistor
    # Their collector and emitter nets are labelled so that the extraction keeps the
    # schematic's names, which the Vce probes of the benches use.
    set side [string index $half 0]
    pin C${side}1 metal2 [expr {$fx + 4.0}] -8.0
    pin C${side}2 metal3 [expr {$fx + 12.0}] -8.0
    set unit 0
    foreach y $sink_rows {
        incr unit
        pin E${side}$unit metal2 [expr {$sx + 15.5}] [expr {$y + 0.3}]
        place npn13g2_nx8 $sx $y [expr {7 * $emitter_pitch}]
        set cy [expr {$y + 1.04}]
        if {$y == [lindex $sink_rows 0]} {
            rect via1 [expr {$fx + 2.0}] $cy [expr {$fx + 6.0}] [expr {$cy + 0.4}]
        } else {
            stack {via1 via2} [expr {$fx + 10.0}] $cy [expr {$fx + 14.0}] [expr {$cy + 0.4}]
        }

        # Two Via1 rows on each head and Metal3 over the Metal2 link, so the path carries
        # the resistor's 5.4 mA. The emitter head's Metal2 stops 0.3 um short of the VSS
        # line, so the last 0.3 um of that head has no via. The VSS head's Metal2 reaches
        # the VSS line 2.75 um tall, for the same 5.4 mA at 2 mA/um, and keeps 0.25 um from
        # the link above it, which is wider than 0.39 um (Mn.e: at least 0.24 um).
        set rx [expr {$sx + 17.2}]
        set head [expr {$y + 0.095}]
        place rppd_w4p5_l0p595 $rx [expr {$y - 0.78}] 4.5
        rect metal1 [expr {$rx + 0.05}] [expr {$head - 0.15}] [expr {$rx + 4.45}] [expr {$head + 0.6}]
        rect via1 [expr {$rx + 0.1}] [expr {$head - 0.13}] [expr {$rx + 4.2}] [expr {$head + 0.54}]
        rect metal2 [expr {$sx + 13.0}] [expr {$y - 0.65}] [expr {$rx + 4.25}] [expr {$y + 0.77}]
        rect metal3 [expr {$sx + 13.35}] [expr {$y - 0.65}] [expr {$rx + 4.25}] [expr {$y + 0.77}]
        rect via2 [expr {$sx + 13.4}] [expr {$y - 0.6}] [expr {$rx + 4.2}] [expr {$y + 0.72}]

        rect metal1 [expr {$rx + 0.05}] [expr {$y - 1.66}] [expr {$rx + 4.45}] [expr {$y - 0.91}]
        rect via1 [expr {$rx + 0.1}] [expr {$y - 1.6}] [expr {$rx + 4.4}] [expr {$y - 0.93}]
        rect metal2 [expr {$rx + 0.05}] [expr {$y - 3.65}] -1.0 [expr {$y - 0.90}]

        # substrate contacts on the ring's right side, tied to the VSS end of the emitter resistor
        rect psc [expr {$sx + 15.7}] [expr {$y - 2.8}] [expr {$sx + 16.0}] [expr {$y + 3.25}]
        rect metal1 [expr {$sx + 15.7}] [expr {$y - 1.21}] [expr {$rx + 0.1}] [expr {$y - 0.91}]

        rect metal1 [expr {$fx - 4.5}] [expr {$y - 1.26}] [expr {$sx - 0.975}] [expr {$y - 1.02}]
        rect metal2 [expr {$fx - 4.8}] [expr {$y - 1.26}] [expr {$fx - 3.9}] [expr {$y - 1.02}]
        stack {via1 via2} [expr {$fx - 4.5}] [expr {$y - 1.26}] [expr {$fx - 4.0}] [expr {$y - 1.02}]
    }

    # VSS line beside the emitter resistors, VBN line beside the sink bases
    stack {metal2 metal3 via2} -2.6 $floor -0.6 -11.5
    rect metal3 [expr {$fx - 4.5}] [expr {$floor + 4.1}] [expr {$fx - 4.0}] [expr {[lindex $sink_rows 0] - 1.02}]
    rect via3 [expr {$fx - 4.5}] [expr {$floor + 4.1}] [expr {$fx - 4.0}] [expr {$floor + 4.6}]
    rect metal4 [expr {$fx - 4.5}] [expr {$floor - 1.5}] [expr {$fx - 4.0}] [expr {$floor + 4.6}]
}
set mirrored 0
rect metal5 $fx 21.0 [expr {$axis - $fx}] 25.0
pin VCC metal5 42.5 23.0

# XCB1 and XCB2, 5 pF each from VBT to VCC, above the back-terminations. The kit allows at
# most 5625 um2 of MIM per device, so 10 pF takes two. Their Metal5 plates overlap the VCC
# bar, and a TopMetal1 tab from each top plate lands on the VBT bar through TopVia1.
set cap_y 25.4
place cmim_w57p7 [expr {$axis / 2 - 58.7}] $cap_y
place cmim_w57p7 [expr {$axis / 2 + 1.0}] $cap_y
rect metal6 32.1 16.43 41.0 [expr {$cap_y + 1.5}]
rect via5 32.42 16.75 40.68 19.95
rect metal6 44.0 16.43 53.4 [expr {$cap_y + 1.5}]
rect via5 44.32 16.75 53.08 19.95

# XRD and XCD, the common-mode damper from VBT to VSS, in the free corner under the N sinks.
# A Metal4 line from the VBT bar feeds the top of XRD, and a TopMetal1 tab takes its lower
# end to the top plate of XCD, whose Metal5 plate lands on the bottom VSS bus.
set damper_x 88.3
rect via4 52.5 19.0 53.2 19.6
rect metal4 52.4 18.95 [expr {$damper_x + 0.8}] 19.65
rect metal4 [expr {$damper_x + 0.2}] -23.66 [expr {$damper_x + 0.8}] 19.65
place rppd_w1_l19p19 $damper_x -43.0
stack {via1 via2 via3} [expr {$damper_x + 0.1}] -23.66 [expr {$damper_x + 0.9}] -23.4
stack {via1 via2 via3 via4} [expr {$damper_x + 0.1}] -43.41 [expr {$damper_x + 0.9}] -43.15
rect metal5 $damper_x -44.2 [expr {$damper_x + 1.0}] -43.0
rect via5 [expr {$damper_x + 0.05}] -44.15 [expr {$damper_x + 0.95}] -43.25
rect metal6 [expr {$damper_x - 0.3}] -44.5 91.5 -42.7
place cmim_w23_l53 90.3 -77.5
stack {metal4 metal5} 90.0 -80.5 113.6 -77.5
stack {via3 via4} 90.2 -80.4 113.4 -78.3

# Every unit is a 10-finger lv NMOS with its sources on the even fingers. Kinds: D dummy,
# T tail (XMST), R master (XMSR), F floor (XMSF), C cascode (XMSC), G cascode gate
# reference (XMSD). D, T, R and F sources go down to the tie strip below the row, C and G
# sources onto a Metal2 bar at the bottom of the fingers.
array set unit_width {nmos_w20_l0p5_ng10 9.1 nmos_w20_l0p13_ng10 5.4}

proc unit {kind cell x y} {
    global unit_width
    set width $unit_width($cell)
    set finger_pitch [expr {($width - 0.3) / 10}]
    place $cell $x $y
    rect poly [expr {$x + 0.34}] [expr {$y + 2.1}] [expr {$x + $width - 0.34}] [expr {$y + 2.55}]
    rect pc [expr {$x + 0.41}] [expr {$y + 2.2}] [expr {$x + $width - 0.41}] [expr {$y + 2.48}]

    for {set finger 0} {$finger <= 10} {incr finger} {
        set left [expr {$x + 0.07 + $finger_pitch * $finger}]
        set right [expr {$left + 0.16}]
        set centre [expr {$left + 0.08}]
        set source [expr {$finger % 2 == 0}]
        if {$kind eq "D" || ($source && $kind in {T R F})} {
            rect metal1 $left [expr {$y - 0.5}] $right $y
        } elseif {$source} {
            rect via1 [expr {$centre - 0.145}] $y [expr {$centre + 0.145}] [expr {$y + 0.35}]
        } elseif {$kind eq "C"} {
            rect via1 [expr {$centre - 0.145}] [expr {$y + 1.6}] [expr {$centre + 0.145}] [expr {$y + 1.95}]
        } elseif {$kind ne "G"} {
            rect via1 [expr {$centre - 0.145}] [expr {$y + 0.6}] [expr {$centre + 0.145}] [expr {$y + 1.4}]
        }
        if {!$source && $kind in {R G}} {
            rect metal1 $left [expr {$y + 2.0}] $right [expr {$y + 2.2}]
        }
    }

    switch $kind {
        D { rect metal1 [expr {$x + 0.41}] [expr {$y + 2.45}] [expr {$x + $width - 0.41}] [expr {$y + 2.8}] }
        G { rect metal2 $x $y [expr {$x + $width}] [expr {$y + 0.35}] }
        T - R - F { rect metal2 $x [expr {$y + 0.6}] [expr {$x + $width}] [expr {$y + 1.4}] }
    }
    if {$kind eq "F"} {
        set middle [expr {$x + $width / 2}]
        rect via1 [expr {$middle - 0.145}] [expr {$y + 2.2}] [expr {$middle + 0.145}] [expr {$y + 2.48}]
    }
}

# p+ tie strip under a row at y, its Metal1 and Metal2 reaching from left to right
proc tie {left right reach_left reach_right y} {
    rect psd $left [expr {$y - 1.0}] $right [expr {$y - 0.5}]
    rect psc [expr {$left + 0.07}] [expr {$y - 0.9}] [expr {$right - 0.07}] [expr {$y - 0.6}]
    rect metal1 $reach_left [expr {$y - 1.05}] $reach_right [expr {$y - 0.45}]
    rect via1 [expr {$reach_left + 0.1}] [expr {$y - 1.03}] [expr {$reach_right - 0.1}] [expr {$y - 0.47}]
}

set x0 [expr {$centre - 33.35}]
set slot_pitch 9.6
set cascode_pitch 5.65
set cascode_x0 [expr {$centre - (11 * $cascode_pitch + 5.4) / 2}]
set cascode_bottom [expr {$cascode_top - ($cascode_rows - 1) * $row_pitch}]
set master_row 5
set master_y [expr {$mirror_top - $master_row * $row_pitch}]
proc strip {y} {
    global x0
    tie [expr {$x0 - 0.5}] [expr {$x0 + 67.2}] [expr {$x0 - 4.6}] [expr {$x0 + 71.3}] $y
}

# straps over the gaps of the cascode rows, TAIL on Metal4 and TS on Metal3 in turn from
# the centre out, so that every cascode unit has one of each beside it
set tail_straps {}
set ts_straps {}
foreach step {-5 -4 -3 -2 -1 0 1 2 3 4 5} {
    set x [expr {$centre + $step * $cascode_pitch}]
    if {$step % 2 == 0} { lappend tail_straps $x } else { lappend ts_straps $x }
}
set floor_straps [list [lindex $tail_straps 1] [lindex $tail_straps 3]]

# half widths at 2 mA/um, for at most 5.7 mA in a strap of either net
set tail_half 1.45
set ts_half 1.5
set gate_strap [expr {$cascode_x0 + $cascode_pitch + 2.675}]
set ts_left [expr {[lindex $ts_straps 0] - $ts_half}]
set ts_right [expr {[lindex $ts_straps end] + $ts_half}]

# cascode rows: ten XMSC units between two dummies, with thin TS and TAIL bars at the two
# ends of the fingers, which keeps them off each other's fingers
for {set row 0} {$row < $cascode_rows} {incr row} {
    set y [expr {$cascode_top - $row * $row_pitch}]
    for {set slot 0} {$slot < 12} {incr slot} {
        set kind [expr {$slot == 0 || $slot == 11 ? "D" : "C"}]
        unit $kind nmos_w20_l0p13_ng10 [expr {$cascode_x0 + $slot * $cascode_pitch}] $y
    }
    strip $y

    set left [expr {$cascode_x0 + $cascode_pitch}]
    set right [expr {$cascode_x0 + 10 * $cascode_pitch + 5.4}]
    rect metal2 $left $y $right [expr {$y + 0.35}]
    rect metal2 $left [expr {$y + 1.6}] $right [expr {$y + 1.95}]
    rect metal1 [expr {$left + 0.41}] [expr {$y + 2.2}] [expr {$right - 0.41}] [expr {$y + 2.48}]
    foreach x $ts_straps {
        set strap_left [expr {max($x - $ts_half + 0.05, $left)}]
        set strap_right [expr {min($x + $ts_half - 0.05, $right)}]
        rect via2 $strap_left $y $strap_right [expr {$y + 0.35}]
    }
    foreach x $tail_straps {
        stack {via2 via3} [expr {$x - $tail_half + 0.05}] [expr {$y + 1.6}] [expr {$x + $tail_half - 0.05}] [expr {$y + 1.95}]
    }
    rect metal2 [expr {$gate_strap - 0.4}] [expr {$y + 2.2}] [expr {$gate_strap + 0.4}] [expr {$y + 2.48}]
    stack {via1 via2} [expr {$gate_strap - 0.145}] [expr {$y + 2.2}] [expr {$gate_strap + 0.145}] [expr {$y + 2.48}]
}
strip [expr {$cascode_top + $row_pitch}]

# mirror rows: XMST, XMSR and XMSF with dummies at both ends of every row. The master row
# holds XMSR in the centre, XMSF on either side of it and two inner dummies, so every
# other row holds five tail units. With eleven tail rows the master row sits half a row
# above the middle, nearer the cascode.
proc slot_kind {row column} {
    global master_row
    if {$column == 0 || $column == 6} { return D }
    if {$row == $master_row} { return [lindex {D D F R F D D} $column] }
    return T
}

set x1 [expr {$x0 + $slot_pitch}]
set x3 [expr {$x0 + 3 * $slot_pitch}]
set x4 [expr {$x0 + 4 * $slot_pitch}]
set x5 [expr {$x0 + 5 * $slot_pitch}]
for {set row 0} {$row < $mirror_rows} {incr row} {
    set y [expr {$mirror_top - $row * $row_pitch}]
    for {set column 0} {$column < 7} {incr column} {
        unit [slot_kind $row $column] nmos_w20_l0p5_ng10 [expr {$x0 + $column * $slot_pitch}] $y
    }
    strip $y

    if {$row != $master_row} {
        # TS drains and ISWING gates across the five tail units, the drains out to the
        # outer TS straps over the dummies
        rect metal2 $ts_left [expr {$y + 0.6}] $ts_right [expr {$y + 1.4}]
        rect metal1 [expr {$x1 + 0.41}] [expr {$y + 2.2}] [expr {$x5 + 8.69}] [expr {$y + 2.48}]
        rect metal2 [expr {$x3 + 4.2}] [expr {$y + 2.2}] [expr {$x3 + 4.9}] [expr {$y + 2.48}]
        stack {via1 via2} [expr {$x3 + 4.405}] [expr {$y + 2.2}] [expr {$x3 + 4.695}] [expr {$y + 2.48}]
        foreach x $ts_straps {
            rect via2 [expr {$x - $ts_half + 0.05}] [expr {$y + 0.62}] [expr {$x + $ts_half - 0.05}] [expr {$y + 1.38}]
        }
    } else {
        # NB line over the master to both floor devices, out to the left on Metal4
        rect metal2 [expr {$x0 + 0.45}] [expr {$y + 2.2}] [expr {$x4 + 4.75}] [expr {$y + 2.48}]
        rect metal3 [expr {$x0 + 0.3}] [expr {$y + 2.2}] [expr {$x0 + 0.94}] [expr {$y + 2.48}]
        stack {via2 via3} [expr {$x0 + 0.45}] [expr {$y + 2.2}] [expr {$x0 + 0.79}] [expr {$y + 2.48}]
        rect metal4 [expr {$x0 - 6.0}] [expr {$y + 2.2}] [expr {$x0 + 0.84}] [expr {$y + 2.48}]
        pin NB metal4 [expr {$x0 - 5.6}] [expr {$y + 2.34}]
        rect via2 [expr {$x3 + 4.35}] [expr {$y + 0.62}] [expr {$x3 + 4.75}] [expr {$y + 1.38}]
        foreach x $floor_straps {
            rect via2 [expr {$x - 0.25}] [expr {$y + 0.62}] [expr {$x + 0.25}] [expr {$y + 1.38}]
        }
    }
}

# TAIL straps on Metal4, a layer further from the fingers than Metal3, from the cascode
# drains up to the plate. Under the two floor devices a narrow Metal3 strap goes on down.
foreach x $tail_straps {
    rect metal4 [expr {$x - $tail_half}] [expr {$cascode_bottom + 1.6}] [expr {$x + $tail_half}] -6.25
}
foreach x $floor_straps {
    rect metal3 [expr {$x - 0.3}] [expr {$master_y + 0.57}] [expr {$x + 0.3}] [expr {$cascode_bottom + 1.95}]
}
pin TAIL metal4 20.0 -8.4

# TS straps from the cascode sources down through every tail row
foreach x $ts_straps {
    rect metal3 [expr {$x - $ts_half}] [expr {$mirror_bottom + 0.57}] [expr {$x + $ts_half}] [expr {$cascode_top + 0.4}]
}
pin TS metal3 [lindex $ts_straps 0] [expr {$mirror_top - 1.0}]

# ISWING strap down to its pin
rect metal3 [expr {$x3 + 4.3}] [expr {$floor + 3.8}] [expr {$x3 + 4.8}] [expr {$mirror_top + 2.6}]
pin ISWING metal3 [expr {$x3 + 4.55}] [expr {$floor + 4.0}]

# cascode gate reference beside the P sinks: XRGT from VCC, XMSD between two dummies,
# XRGS to the VSS line
set vgc_y -43.41
set bias_y [expr {$vgc_y - 2.2}]
set bias_x0 -22.0
set reference_x [expr {$bias_x0 + $cascode_pitch}]
for {set slot 0} {$slot < 3} {incr slot} {
    set kind [expr {$slot == 1 ? "G" : "D"}]
    unit $kind nmos_w20_l0p13_ng10 [expr {$bias_x0 + $slot * $cascode_pitch}] $bias_y
}
foreach y [list $bias_y [expr {$bias_y + $row_pitch}]] {
    tie [expr {$bias_x0 - 0.5}] [expr {$bias_x0 + 17.2}] [expr {$bias_x0 - 0.5}] -0.6 $y
}

# XRGT, its top end on a Metal5 drop from the P follower's collector strap
place rppd_w1_l19p19 $fx -43.0
rect metal5 $fx -23.66 [expr {$fx + 1.0}] 1.04
stack {via1 via2 via3 via4} [expr {$fx + 0.1}] -23.66 [expr {$fx + 0.9}] -23.4
rect via1 [expr {$fx + 0.1}] $vgc_y [expr {$fx + 0.9}] [expr {$vgc_y + 0.28}]

# VGC on Metal2 from XRGT over the XMSD gate, then on Metal4 to the cascode gate strap
# and the capacitor
set reference_middle [expr {$reference_x + 2.7}]
rect metal2 $fx $vgc_y -5.5 [expr {$vgc_y + 0.28}]
rect via1 [expr {$reference_middle - 0.145}] $vgc_y [expr {$reference_middle + 0.145}] [expr {$vgc_y + 0.28}]
stack {via2 via3} -6.3 $vgc_y -5.5 [expr {$vgc_y + 0.28}]
rect metal4 -6.3 $vgc_y [expr {$gate_strap + 0.4}] [expr {$vgc_y + 0.28}]
rect via3 [expr {$gate_strap - 0.4}] $vgc_y [expr {$gate_strap + 0.4}] [expr {$vgc_y + 0.28}]
rect metal3 [expr {$gate_strap - 0.4}] $vgc_y [expr {$gate_strap + 0.4}] [expr {$cascode_top + 2.48}]
pin VGC metal4 -3.0 [expr {$vgc_y + 0.14}]

# XRGS below XMSD, GS on Metal3 from the source bar
set gs_x [expr {$reference_middle - 0.5}]
place rppd_w1_l4p4 $gs_x [expr {$bias_y - 7.0}]
set gs_top [expr {$bias_y - 7.0 + 4.55}]
stack {via1 via2} [expr {$gs_x + 0.1}] $gs_top [expr {$gs_x + 0.9}] [expr {$gs_top + 0.26}]
rect metal3 [expr {$gs_x + 0.1}] $gs_top [expr {$gs_x + 0.9}] [expr {$bias_y + 0.35}]
rect via2 [expr {$gs_x + 0.1}] $bias_y [expr {$gs_x + 0.9}] [expr {$bias_y + 0.35}]
pin GS metal3 [expr {$gs_x + 0.5}] [expr {$bias_y - 1.5}]
set gs_bottom [expr {$bias_y - 7.0 - 0.41}]
rect via1 [expr {$gs_x + 0.1}] $gs_bottom [expr {$gs_x + 0.9}] [expr {$gs_bottom + 0.26}]
rect metal2 [expr {$gs_x + 0.05}] [expr {$gs_bottom - 0.02}] -0.6 [expr {$gs_bottom + 0.28}]

# XCG, 5 pF over the mirror rows. Its Metal5 plate lands on the VSS bus, and a TopMetal1
# tab on the left takes its top plate to VGC.
set cap_x [expr {$centre - 28.85}]
set cap_y [expr {$cascode_bottom - 1.6 - 58.3}]
place cmim_w57p7 $cap_x $cap_y
stack {via3 via4} [expr {$cap_x + 2.0}] [expr {$floor + 0.2}] [expr {$cap_x + 55.7}] [expr {$floor + 3.3}]
rect metal4 9.8 [expr {$vgc_y - 0.2}] 11.4 [expr {$vgc_y + 1.4}]
stack {via4 via5} 10.0 $vgc_y 11.2 [expr {$vgc_y + 1.2}]
rect metal5 9.8 [expr {$vgc_y - 0.2}] 11.4 [expr {$vgc_y + 1.4}]
rect metal6 9.5 [expr {$vgc_y - 0.6}] [expr {$cap_x + 1.0}] [expr {$vgc_y + 1.8}]

# VSS edges of the arrays, bottom VSS bus, bottom VBN bus
stack {metal2 metal3 via2} [expr {$x0 - 4.6}] $floor [expr {$x0 - 0.6}] [expr {$cascode_top + 3.35}]
stack {metal2 metal3 via2} [expr {$x0 + 67.3}] $floor [expr {$x0 + 71.3}] [expr {$cascode_top + 3.35}]
stack {metal2 metal3 via2} [expr {$fx - 8.0}] $floor [expr {$axis - $fx + 8.0}] [expr {$floor + 3.5}]
pin VSS metal2 [expr {$fx - 7.5}] -30.0
rect metal4 [expr {$fx - 4.5}] [expr {$floor - 1.5}] [expr {$axis - $fx + 4.5}] [expr {$floor - 1.0}]
pin VBN metal4 42.5 [expr {$floor - 1.25}]

select top cell
gds write output_stage.gds
quit -noprompt
