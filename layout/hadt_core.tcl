# hadt_core drawn from the sky130A device generators: hadt_ptat and hadt_cs placed and wired as one leaf cell

# spacing in internal units of 5 nm
set gap 300
set clearance 100
set ring 100
set contact 40
set ringgap 200
set margin 80

# two n-wells on different nets need 1.27 um between them
set wellgap 500

# wiring: metal1 stubs, metal2 tracks, metal3 trunks
set pitch 120
set wire 64
set trunk 80
set column 160

# one generated cell per device size, measured once in a scratch cell.
# magic::gencell with an instance name cannot select the new instance under -dnull, so the cells
# are made with gencell_makecell and placed with getcell.
proc generated {type w l} {
    global cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set p [sky130::sky130_fd_pr__${type}_defaults]
        switch -glob $type {
            res_high_po* { dict set p l $l; dict set p guard 0 }
            cap_mim* {
                # the generator caps a MIM plate at 30 um, the netlist asks for 38
                dict set p w $w; dict set p l $l; dict set p wmax $w; dict set p lmax $l
            }
            default {
                # gate contact on top only, so gates leave upward and drains and sources downward
                dict set p w $w; dict set p l $l; dict set p guard 0; dict set p botc 0
            }
        }
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
        load hadt_core_scratch -silent
        box 0 0 0 0
        getcell $name
        lassign [box values] x0 y0 x1 y1
        set cells($key) [list $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        load hadt_core_place -silent
    }
    return $cells($key)
}

# metal1 terminals of a generated cell as {side x y0 y1} from its lower left corner, read from the
# generated cells: drain strip, gate contact, source strip, or a resistor's bottom and top contact
proc terminals {type width height} {
    set middle [expr {$width / 2}]
    switch -glob $type {
        nfet* {
            set strip [list 26 [expr {$height - 88}]]
            return [list [list down 29 {*}$strip] \
                [list up $middle [expr {$height - 56}] [expr {$height - 10}]] \
                [list down [expr {$width - 29}] {*}$strip]]
        }
        pfet* {
            set strip [list 62 [expr {$height - 100}]]
            return [list [list down 65 {*}$strip] \
                [list up $middle [expr {$height - 59}] [expr {$height - 13}]] \
                [list down [expr {$width - 65}] {*}$strip]]
        }
        res* {
            return [list [list down $middle 6 427] [list up $middle [expr {$height - 427}] [expr {$height - 6}]]]
        }
    }
}

# device nets from the block netlists, with each block's ports renamed to the core's nets
proc read_netlist {core blocks} {
    set instances {}
    set file [open $core]
    foreach line [split [read $file] \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $tokens 0]]} {
            dict set instances [lindex $tokens end] [lrange $tokens 1 end-1]
        }
    }
    close $file
    set nets {}
    foreach block $blocks {
        set file [open $block]
        set ports {}
        foreach line [split [read $file] \n] {
            set tokens [regexp -all -inline {\S+} $line]
            if {[lindex $tokens 0] eq ".subckt"} {
                foreach port [lrange $tokens 2 end] net [dict get $instances [lindex $tokens 1]] {
                    dict set ports $port $net
                }
            } elseif {[string match X* [lindex $tokens 0]]} {
                set model [lsearch -glob $tokens sky130_fd_pr__*]
                set nodes {}
                foreach node [lrange $tokens 1 [expr {$model - 1}]] {
                    if {[dict exists $ports $node]} { set node [dict get $ports $node] }
                    lappend nodes $node
                }
                dict set nets [string range [lindex $tokens 0] 1 end] $nodes
            }
        }
        close $file
    }
    return $nets
}

# x offsets of one row centred on x = 0, each device as {name type cell x width height}
proc arrange {devices aside} {
    global gap
    set total [expr {-$gap}]
    foreach d $devices {
        lassign [generated {*}[lrange $d 1 end]] name width height
        set total [expr {$total + $width + $gap}]
    }
    set x [expr {-$total / 2}]
    set placed {}
    # the aside devices follow after a wider gap, outside the centred group
    foreach group [list $devices $aside] {
        foreach d $group {
            lassign $d device type w l
            lassign [generated $type $w $l] cell width height
            lappend placed [list $device $type $cell $x $width $height]
            set x [expr {$x + $width + $gap}]
        }
        set x [expr {$x + 10 * $gap}]
    }
    return $placed
}

proc pick {names type w l} {
    set out {}
    foreach n $names { lappend out [list $n $type $w $l] }
    return $out
}

set netlist [read_netlist spice/hadt_core.spice {spice/hadt_ptat.spice spice/hadt_cs.spice}]

units internal
snap internal
load hadt_core_place -silent

# names starting with D are dummies

# replica string and r_s, centro-symmetric about the row centre
set resistor_row [pick {DRES1 RR1 RR2 RS1 RR3 RR4 RR5 RS2 RR6 RR7 RS3 RR8 RR9 RR10 RS4 RR11 RR12 DRES2} \
    res_high_po_1p41 1.41 90]
set cap_row [pick {CC} cap_mim_m3_1 38 38]

# nmos unit sinks, mirror-symmetric
set sink_row [pick {DSNK1 MT2a MNB_1 MNB_2 MS1 MNB_3 MNB_4 MT3a MT3b MNB_5 MNB_6 MNP MNB_7 MNB_8 MT2b DSNK2} \
    nfet_01v8 8 2]

# m7 segments around the replica segment
set m7_low [pick {DM7a M7c DM7b} nfet_01v8 4 2]
set m7_high [pick {DM7c M7a MR M7b DM7d} nfet_01v8 4 2]

# m7 and replica cascodes, bias cascodes
set cascode_row [concat \
    [pick {MAC2} nfet_01v8_lvt 8 2] \
    [pick {MRC} nfet_01v8_lvt 20 2] \
    [pick {MNPC} nfet_01v8_lvt 8 2] \
    [pick {MC} nfet_01v8_lvt 20 2] \
    [pick {MAC3} nfet_01v8_lvt 8 2]]

# pair 2, dense side in the centre
set pair2_row [concat \
    [pick {DP2a MA2a MA2b MA2c} nfet_01v8_lvt 10 2] \
    [pick {MB2a MB2b} nfet_01v8 2.2 8] \
    [pick {MA2d MA2e MA2f DP2b} nfet_01v8_lvt 10 2]]

# pair 3 and its copy
set pair3_row [concat \
    [pick {MQ3K DP3a MA3a} nfet_01v8_lvt 0.74 4] \
    [pick {MB3} nfet_01v8_lvt 1.45 8] \
    [pick {MA3b DP3b} nfet_01v8_lvt 0.74 4]]

# boost diodes between the boost sinks
set boost_row [concat \
    [pick {MQ3S} nfet_01v8 0.7 2] \
    [pick {MQ2S} nfet_01v8 1.9 2] \
    [pick {MX_1 MX_2 MX_3 MX_4} nfet_01v8_lvt 1.7 4] \
    [pick {MQ2D} nfet_01v8 1.9 2] \
    [pick {MQ3D} nfet_01v8 0.7 2]]

# start-up, m7 cascode bias, boost copy
set misc_nmos_row [concat \
    [pick {MU3 MU4} nfet_01v8 0.42 2] \
    [pick {MU2} nfet_01v8 32 2] \
    [pick {MCB} nfet_01v8_lvt 0.6 10] \
    [pick {MQ2K} nfet_01v8_lvt 30 2]]

# pair 1, dense side in the centre of a two-row array
set pair1_low [pick {DP1a MB1a MB1b MB1c MB1d MA1a MB1e MB1f MB1g MB1h DP1b} pfet_01v8_lvt 7 1]
set pair1_high [pick {DP1c MB1i MB1j MB1k MB1l MA1b MB1m MB1n MB1o MB1p DP1d} pfet_01v8_lvt 7 1]

# pmos unit sources, replica in the centre, cascodes above in the same order
set source_row [pick {DSRC1 MQ2P MXP_1 MPN_1 MQ2M MPN_2 MT1a MPN_3 MXP_2 MPN_4 MS2 MPR MS3 MPN_5 \
    MXP_3 MPN_6 MT1b MPN_7 MQ3M MPN_8 MXP_4 MQ3P DSRC2} pfet_01v8_lvt 16 4]
set pcascode_row [pick {DCAS1 DCAS2 MXPC_1 MPNC_1 MQ2C MPNC_2 MT1aC MPNC_3 MXPC_2 MPNC_4 MS2C MPRC MS3C \
    MPNC_5 MXPC_3 MPNC_6 MT1bC MPNC_7 MQ3C MPNC_8 MXPC_4 DCAS3 DCAS4} pfet_01v8_lvt 16 2]

# pmos bias, start-up pull-up, compensation
set misc_pmos_row [concat \
    [pick {MPB} pfet_01v8_lvt 3.6 4] \
    [pick {MPC} pfet_01v8_lvt 8 8] \
    [pick {MU1} pfet_01v8_lvt 0.42 20]]

# nmos from the resistors up, pmos on top. p rows sit on the substrate (VSS), the two pair 1 rows in
# their own n-well on s1, the other pmos rows in the VDD n-well.
set stack [list \
    p $resistor_row $cap_row p $sink_row {} p $m7_low {} p $m7_high {} p $cascode_row {} \
    p $pair2_row {} p $pair3_row {} p $boost_row {} p $misc_nmos_row {} \
    s $pair1_low {} s $pair1_high {} n $source_row {} n $pcascode_row {} n $misc_pmos_row {}]
array set body {p VSS s s1 n VDD}

# terminals and tracks of every row. each row has its own tap ring, with drains and sources on
# metal2 tracks over and below the devices and gates on tracks above them.
set wells {}
set rings {}
set tracks {}
set stubs {}
foreach {well devices aside} $stack {
    set placed [arrange $devices $aside]
    set ends {}
    set tallest 0
    set left [lindex $placed 0 3]
    set right $left
    foreach item $placed {
        lassign $item device type cell x width height
        set tallest [expr {max($tallest, $height)}]
        set right [expr {max($right, $x + $width)}]
        if {[string match cap* $type]} {
            set cap [list $x $width $height]
            continue
        }
        # a dummy has every terminal on its well's net, so extraction sees it shorted
        if {[string match D* $device]} {
            set nodes [lrepeat 3 $body($well)]
        } else {
            set nodes [dict get $netlist $device]
        }
        set pins [terminals $type $width $height]
        # series resistors alternate their ends, so each link stays on one side of the row
        if {[string match res* $type]} {
            lassign $nodes first second
            if {[info exists resistor_end($first)] && $resistor_end($first) eq "up"} {
                set nodes [list $second $first]
            }
            set resistor_end([lindex $nodes 0]) down
            set resistor_end([lindex $nodes 1]) up
        }
        # the body is the well or substrate, tied at the ring
        foreach pin $pins node [lrange $nodes 0 [llength $pins]-1] {
            lassign $pin side px y0 y1
            lappend ends [list $side $node [expr {$x + $px}] $y0 $y1]
        }
    }

    # drain and source tracks from the lowest strip top down, gate tracks above the tallest device
    set down {}
    set up {}
    set strip_top $tallest
    foreach end $ends {
        lassign $end side node px y0 y1
        if {$side eq "down"} {
            set strip_top [expr {min($strip_top, $y1)}]
            if {$node ni $down} { lappend down $node }
        } elseif {$node ni $up} {
            lappend up $node
        }
    }
    # the capacitor's bottom plate takes the lowest track, clear of the plate
    if {$aside ne {}} { lappend down VDD }
    set row_tracks {}
    set index 0
    foreach node $down {
        lappend row_tracks [list down $node [expr {$strip_top - 40 - $index * $pitch}]]
        incr index
    }
    set index 0
    foreach node $up {
        lappend row_tracks [list up $node [expr {$tallest + 80 + $index * $pitch}]]
        incr index
    }
    set inner_bottom [expr {min(-$clearance, $strip_top - 40 - ([llength $down] - 1) * $pitch - $wire / 2 - $clearance)}]
    set inner_top [expr {max($tallest + $clearance, $tallest + 80 + ([llength $up] - 1) * $pitch + $wire / 2 + $clearance)}]

    # row position from the ring below
    if {$rings eq {}} {
        set y 0
    } else {
        set spacing $ringgap
        if {"[lindex $wells end]$well" in {sn ns}} { set spacing $wellgap }
        set y [expr {[lindex $rings end 3] + $spacing + $ring - $inner_bottom}]
    }
    foreach item $placed {
        lassign $item device type cell x
        box $x $y $x $y
        getcell $cell
    }
    if {$aside ne {}} { set cap [linsert $cap 1 $y] }

    set x0 [expr {$left - $clearance - $ring}]
    set x1 [expr {$right + $clearance + $ring}]
    lappend rings [list $x0 [expr {$y + $inner_bottom - $ring}] $x1 [expr {$y + $inner_top + $ring}]]
    lappend wells $well
    set row [expr {[llength $rings] - 1}]
    foreach track $row_tracks {
        lassign $track side node ty
        set xs {}
        foreach end $ends {
            lassign $end end_side end_node px y0 y1
            if {$end_node ne $node || $end_side ne $side} { continue }
            lappend xs $px
            lappend stubs [list $side $px [expr {$y + $ty}] [expr {$y + $y0}] [expr {$y + $y1}]]
        }
        if {$aside ne {} && $node eq "VDD" && $side eq "down"} {
            lappend xs [expr {[lindex $cap 0] + [lindex $cap 2] / 2}]
        }
        lappend tracks [list $node [expr {$y + $ty}] $row $side $xs]
    }
}

# leaf cell
flatten hadt_core
load hadt_core

# one tap ring per row, p+ on the substrate rows and n+ inside the n-wells
proc ring_side {x0 y0 x1 y1 tap contact_layer} {
    global contact
    box $x0 $y0 $x1 $y1
    paint $tap
    paint locali
    paint metal1
    set inset [expr {(min($x1 - $x0, $y1 - $y0) - $contact) / 2}]
    box [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    paint $contact_layer
    paint viali
}

foreach bounds $rings well $wells {
    lassign $bounds x0 y0 x1 y1
    if {$well eq "p"} {
        set tap psubdiff
        set cut psubdiffcont
    } else {
        set tap nsubdiff
        set cut nsubdiffcont
    }
    ring_side $x0 $y0 $x1 [expr {$y0 + $ring}] $tap $cut
    ring_side $x0 [expr {$y1 - $ring}] $x1 $y1 $tap $cut
    ring_side $x0 $y0 [expr {$x0 + $ring}] $y1 $tap $cut
    ring_side [expr {$x1 - $ring}] $y0 $x1 $y1 $tap $cut
}

# n-wells 0.4 um around the rings. neighbouring rows on the same well meet in the middle of
# the gap, so pair 1 shares one well and the other pmos rows another.
set count [llength $wells]
for {set index 0} {$index < $count} {incr index} {
    set well [lindex $wells $index]
    if {$well eq "p"} { continue }
    lassign [lindex $rings $index] x0 y0 x1 y1
    if {$index > 0 && [lindex $wells $index-1] eq $well} {
        set y0 [expr {($y0 + [lindex $rings $index-1 3]) / 2}]
    } else {
        set y0 [expr {$y0 - $margin}]
    }
    if {$index < $count - 1 && [lindex $wells $index+1] eq $well} {
        set y1 [expr {($y1 + [lindex $rings $index+1 1]) / 2}]
    } else {
        set y1 [expr {$y1 + $margin}]
    }
    box [expr {$x0 - $margin}] $y0 [expr {$x1 + $margin}] $y1
    paint nwell
}

# metal1 straps join the rings of neighbouring rows of the same well, at both ends of the
# narrower ring
for {set index 1} {$index < $count} {incr index} {
    set below [expr {$index - 1}]
    if {[lindex $wells $index] ne [lindex $wells $below]} { continue }
    lassign [lindex $rings $below] lower_x0 lower_y0 lower_x1 lower_y1
    lassign [lindex $rings $index] upper_x0 upper_y0 upper_x1 upper_y1
    set x0 [expr {max($lower_x0, $upper_x0)}]
    set x1 [expr {min($lower_x1, $upper_x1)}]
    foreach x [list $x0 [expr {$x1 - $ring}]] {
        box $x [expr {$lower_y1 - $ring}] [expr {$x + $ring}] [expr {$upper_y0 + $ring}]
        paint metal1
    }
}

# nets on tracks of more than one row side get a metal3 trunk left of the rings, as do the
# capacitor's top plate and the two signal ports
set ports {VTB IOUT}
set left_edge [lindex $rings 0 0]
foreach bounds $rings { set left_edge [expr {min($left_edge, [lindex $bounds 0])}] }
foreach track $tracks {
    lassign $track node ty row side
    lappend sides($node) $row,$side
    lappend heights($node) $ty
}
set cap_y [expr {[lindex $cap 1] + [lindex $cap 3] / 2}]
lappend heights(vbp) $cap_y
set trunks {}
foreach node [array names heights] {
    if {[llength [lsort -unique $sides($node)]] > 1 || $node in $ports || $node eq "vbp"} {
        lappend trunks [list $node [tcl::mathfunc::min {*}$heights($node)] [tcl::mathfunc::max {*}$heights($node)]]
    }
}

# trunks with disjoint spans share a column, the ports take the outermost columns
set columns {}
foreach item [lsort -integer -index 1 $trunks] {
    lassign $item node low high
    if {$node in $ports} { continue }
    set index 0
    foreach reach $columns {
        if {$reach + 200 < $low} { break }
        incr index
    }
    if {$index == [llength $columns]} { lappend columns $high } else { lset columns $index $high }
    set trunk_x($node) [expr {$left_edge - 120 - $index * $column}]
}
set index [llength $columns]
foreach node $ports {
    set trunk_x($node) [expr {$left_edge - 120 - $index * $column}]
    incr index
}

# via squares at the minimum size, so the metal around them meets the enclosure rules
proc cut {layer x y} {
    set half [dict get {via1 26 via2 28 via3 32} $layer]
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint $layer
}

# trunks
foreach item $trunks {
    lassign $item node low high
    box [expr {$trunk_x($node) - $trunk / 2}] [expr {$low - $trunk / 2}] \
        [expr {$trunk_x($node) + $trunk / 2}] [expr {max($high + $trunk / 2, $low + 3 * $trunk / 2)}]
    paint metal3
}

# tracks, from the trunk or the ring's left side to the last terminal
set half [expr {$wire / 2}]
foreach track $tracks {
    lassign $track node ty row side xs
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    if {[info exists trunk_x($node)]} {
        set x0 [expr {min($x0, $trunk_x($node) - $trunk / 2)}]
        if {$node in $ports} { set x0 [expr {$trunk_x($node) - $trunk / 2 - 100}] }
    }
    set ring_x [expr {[lindex $rings $row 0] + $ring / 2}]
    if {$node eq $body([lindex $wells $row])} {
        set x0 [expr {min($x0, $ring_x - $half)}]
    }
    box $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
    paint metal2
    if {[info exists trunk_x($node)]} {
        cut via2 $trunk_x($node) $ty
    }
    # the row's body net ties the tap ring
    if {$node eq $body([lindex $wells $row])} {
        cut via1 $ring_x $ty
    }
}

# metal1 stubs from each terminal to its track, with a via at the track
foreach stub $stubs {
    lassign $stub side sx ty y0 y1
    if {$side eq "down"} {
        box [expr {$sx - $half}] [expr {min($ty - $half, $y0)}] [expr {$sx + $half}] [expr {max($ty + $half, $y0)}]
    } else {
        box [expr {$sx - $half}] $y0 [expr {$sx + $half}] [expr {$ty + $half}]
    }
    paint metal1
    cut via1 $sx $ty
}

# capacitor: top plate to the VBP trunk on metal4, bottom plate down to the VDD track on metal3
lassign $cap cap_x cap_bottom cap_width cap_height
box [expr {$trunk_x(vbp) - $trunk / 2}] [expr {$cap_y - 80}] [expr {$cap_x + 200}] [expr {$cap_y + 80}]
paint metal4
cut via3 $trunk_x(vbp) $cap_y
set tab_x [expr {$cap_x + $cap_width / 2}]
foreach track $tracks {
    lassign $track node ty row side xs
    if {$row == 0 && $node eq "VDD"} {
        box [expr {$tab_x - $trunk / 2}] [expr {$ty - $trunk / 2}] [expr {$tab_x + $trunk / 2}] [expr {$cap_bottom + 100}]
        paint metal3
        box [expr {$tab_x - $trunk / 2}] [expr {$ty - $half}] [expr {$tab_x + $trunk / 2}] [expr {$ty + $half}]
        paint metal2
        cut via2 $tab_x $ty
    }
}

# ports
proc pin {name x0 y0 x1 y1 layer use class} {
    box $x0 $y0 $x1 $y1
    paint $layer
    label $name c $layer
    select area label
    port make
    port use $use
    port class $class
    select clear
}

lassign [lindex $rings end] vdd_x0 vdd_y0 vdd_x1 vdd_y1
lassign [lindex $rings 0] vss_x0 vss_y0 vss_x1 vss_y1
set middle [expr {($vdd_x0 + $vdd_x1) / 2}]
pin VDD [expr {$middle - $ring}] [expr {$vdd_y1 - $ring}] [expr {$middle + $ring}] $vdd_y1 metal1 power inout
set middle [expr {($vss_x0 + $vss_x1) / 2}]
pin VSS [expr {$middle - $ring}] $vss_y0 [expr {$middle + $ring}] [expr {$vss_y0 + $ring}] metal1 ground inout

# VTB and IOUT at the left end of their lowest track, on the left edge
foreach node $ports class {input output} {
    set x0 [expr {$trunk_x($node) - $trunk / 2 - 100}]
    set ty [tcl::mathfunc::min {*}$heights($node)]
    pin $node $x0 [expr {$ty - $half}] [expr {$x0 + 100}] [expr {$ty + $half}] metal2 analog $class
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "hadt_core bbox: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]

drc style drc(full)
drc check
drc catchup
puts "hadt_core drc count: [drc list count total]"

file mkdir build
gds write build/hadt_core.gds
save build/hadt_core.mag
quit -noprompt
