# hadt_core drawn from the sky130A device generators: hadt_ptat and hadt_cs placed as one leaf cell

# spacing in internal units of 5 nm
set gap 300
set rowgap 600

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
            default { dict set p w $w; dict set p l $l; dict set p guard 0 }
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

# one row of devices centred on x = 0 with its bottom edge at y (internal units)
proc row {y devices {aside {}}} {
    global gap extents
    set total [expr {-$gap}]
    foreach d $devices {
        lassign [generated {*}[lrange $d 1 end]] name width height
        set total [expr {$total + $width + $gap}]
    }
    set x [expr {-$total / 2}]
    set left $x
    set tallest 0
    # the aside devices follow after a wider gap, outside the centred group
    foreach group [list $devices $aside] {
        foreach d $group {
            lassign [generated {*}[lrange $d 1 end]] name width height
            box $x $y $x $y
            getcell $name
            set right [expr {$x + $width}]
            set x [expr {$x + $width + $gap}]
            if {$height > $tallest} { set tallest $height }
        }
        set x [expr {$x + 10 * $gap}]
    }
    lappend extents [list $left $y $right [expr {$y + $tallest}]]
    return $tallest
}

proc pick {names type w l} {
    set out {}
    foreach n $names { lappend out [list $n $type $w $l] }
    return $out
}

units internal
snap internal
load hadt_core_place -silent

# names starting with D are dummies, left floating until the wiring ties them to their rail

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

# nmos from the resistors up, pmos on top
set y 0
set extents {}
set wells {}
foreach {well devices aside} [list \
        p $resistor_row $cap_row p $sink_row {} p $m7_low {} p $m7_high {} p $cascode_row {} \
        p $pair2_row {} p $pair3_row {} p $boost_row {} p $misc_nmos_row {} \
        n $pair1_low {} n $pair1_high {} n $source_row {} n $pcascode_row {} n $misc_pmos_row {}] {
    lappend wells $well
    set y [expr {$y + [row $y $devices $aside] + $rowgap}]
}

# leaf cell
flatten hadt_core
load hadt_core

# one tap ring per row, p+ on the substrate rows and n+ inside the n-well of the pmos rows.
# the ring sits 0.5 um off the devices and is 0.5 um wide, so two rings share the 3 um row gap.
set clearance 100
set ring 100
set contact 40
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

set rings {}
foreach extent $extents well $wells {
    lassign $extent left bottom right top
    set x0 [expr {$left - $clearance - $ring}]
    set y0 [expr {$bottom - $clearance - $ring}]
    set x1 [expr {$right + $clearance + $ring}]
    set y1 [expr {$top + $clearance + $ring}]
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
    lappend rings [list $x0 $y0 $x1 $y1]
}

# one n-well over the pmos rows. each row's well reaches the middle of the gap to the next
# pmos row, so the wells merge instead of leaving a gap below the 1.27 um well spacing.
set margin 80
set count [llength $wells]
for {set index 0} {$index < $count} {incr index} {
    if {[lindex $wells $index] ne "n"} { continue }
    lassign [lindex $rings $index] x0 y0 x1 y1
    set x0 [expr {$x0 - $margin}]
    set x1 [expr {$x1 + $margin}]
    if {$index > 0 && [lindex $wells [expr {$index - 1}]] eq "n"} {
        set y0 [expr {[lindex $extents $index 1] - $rowgap / 2}]
    } else {
        set y0 [expr {$y0 - $margin}]
    }
    if {$index < $count - 1 && [lindex $wells [expr {$index + 1}]] eq "n"} {
        set y1 [expr {[lindex $extents $index 3] + $rowgap / 2}]
    } else {
        set y1 [expr {$y1 + $margin}]
    }
    box $x0 $y0 $x1 $y1
    paint nwell
}

# metal1 straps join the rings of neighbouring rows of the same well, at both ends of the
# narrower ring, so all substrate rings form one VSS net and all n-well rings one VDD net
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

select top cell
lassign [box values] x0 y0 x1 y1
lassign [lindex $rings end] vdd_x0 vdd_y0 vdd_x1 vdd_y1
lassign [lindex $rings 0] vss_x0 vss_y0 vss_x1 vss_y1
set middle [expr {($vdd_x0 + $vdd_x1) / 2}]
pin VDD [expr {$middle - $ring}] [expr {$vdd_y1 - $ring}] [expr {$middle + $ring}] $vdd_y1 metal1 power inout
set middle [expr {($vss_x0 + $vss_x1) / 2}]
pin VSS [expr {$middle - $ring}] $vss_y0 [expr {$middle + $ring}] [expr {$vss_y0 + $ring}] metal1 ground inout

# VTB and IOUT sit on the left edge beside the resistor row and are not wired yet
pin VTB $x0 6000 [expr {$x0 + 200}] 6200 metal2 analog output
pin IOUT $x0 4000 [expr {$x0 + 200}] 4200 metal2 analog output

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
