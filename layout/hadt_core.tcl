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
    global gap
    set total [expr {-$gap}]
    foreach d $devices {
        lassign [generated {*}[lrange $d 1 end]] name width height
        set total [expr {$total + $width + $gap}]
    }
    set x [expr {-$total / 2}]
    set tallest 0
    foreach d $devices {
        lassign [generated {*}[lrange $d 1 end]] name width height
        box $x $y $x $y
        getcell $name
        set x [expr {$x + $width + $gap}]
        if {$height > $tallest} { set tallest $height }
    }
    set x [expr {$x + 10 * $gap}]
    foreach d $aside {
        lassign [generated {*}[lrange $d 1 end]] name width height
        box $x $y $x $y
        getcell $name
        set x [expr {$x + $width + $gap}]
        if {$height > $tallest} { set tallest $height }
    }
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
foreach {devices aside} [list $resistor_row $cap_row $sink_row {} $m7_low {} $m7_high {} $cascode_row {} \
        $pair2_row {} $pair3_row {} $boost_row {} $misc_nmos_row {} \
        $pair1_low {} $pair1_high {} $source_row {} $pcascode_row {} $misc_pmos_row {}] {
    set y [expr {$y + [row $y $devices $aside] + $rowgap}]
}

# leaf cell
flatten hadt_core
load hadt_core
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
