# PEMCA clock generator layout

# Delay chain NMOS length (um)
set pemca_clkgen_chain_l 5

# Side being drawn, -1 for phase 1 on the left and +1 for phase 2 on the right
set pemca_clkgen_side -1

proc pemca_clkgen_box {x1 y1 x2 y2} {
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

# Paint a box at absolute x
proc pemca_clkgen_abs {layer x1 y1 x2 y2} {
    pemca_clkgen_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a box at distance d from the centre line on the current side
proc pemca_clkgen_rect {layer d1 y1 d2 y2} {
    global pemca_clkgen_side
    pemca_clkgen_abs $layer [expr {$pemca_clkgen_side * $d1}] $y1 \
        [expr {$pemca_clkgen_side * $d2}] $y2
}

# Paint a horizontal or a vertical wire
proc pemca_clkgen_hwire {layer d1 d2 y half} {
    pemca_clkgen_rect $layer $d1 [expr {$y - $half}] $d2 [expr {$y + $half}]
}

proc pemca_clkgen_vwire {layer d y1 y2 half} {
    pemca_clkgen_rect $layer [expr {$d - $half}] $y1 [expr {$d + $half}] $y2
}

# Draw a poly contact with its li landing
proc pemca_clkgen_pc {d y} {
    pemca_clkgen_rect poly [expr {$d - 0.135}] [expr {$y - 0.165}] \
        [expr {$d + 0.135}] [expr {$y + 0.165}]
    pemca_clkgen_rect li [expr {$d - 0.17}] [expr {$y - 0.085}] \
        [expr {$d + 0.17}] [expr {$y + 0.085}]
    pemca_clkgen_rect pc [expr {$d - 0.085}] [expr {$y - 0.085}] \
        [expr {$d + 0.085}] [expr {$y + 0.085}]
}

# Drop from met1 to li
proc pemca_clkgen_mcon {d y} {
    pemca_clkgen_rect li [expr {$d - 0.085}] [expr {$y - 0.085}] \
        [expr {$d + 0.085}] [expr {$y + 0.085}]
    pemca_clkgen_rect m1 [expr {$d - 0.145}] [expr {$y - 0.145}] \
        [expr {$d + 0.145}] [expr {$y + 0.145}]
    pemca_clkgen_rect mcon [expr {$d - 0.085}] [expr {$y - 0.085}] \
        [expr {$d + 0.085}] [expr {$y + 0.085}]
}

# Drop from met2 to met1
proc pemca_clkgen_via {d y} {
    pemca_clkgen_rect m1 [expr {$d - 0.16}] [expr {$y - 0.16}] \
        [expr {$d + 0.16}] [expr {$y + 0.16}]
    pemca_clkgen_rect m2 [expr {$d - 0.16}] [expr {$y - 0.13}] \
        [expr {$d + 0.16}] [expr {$y + 0.13}]
    pemca_clkgen_rect via1 [expr {$d - 0.13}] [expr {$y - 0.13}] \
        [expr {$d + 0.13}] [expr {$y + 0.13}]
}

# Stack li up to met2
proc pemca_clkgen_stack {d y} {
    pemca_clkgen_mcon $d $y
    pemca_clkgen_via $d $y
}

# Generate a device cell under its own name
# Own names keep these cells apart from the chopper's when both blocks are drawn in one session.
proc pemca_clkgen_device {name device args} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    cellname create $name
    magic::pushstack $name
    sky130::${device}_draw $parameters
    property library sky130
    property gencell $device
    property parameters $parameters
    magic::popstack
    return $name
}

# Place a device with its origin at distance d on the current side
proc pemca_clkgen_place {cell d y {orient 0}} {
    global pemca_clkgen_side
    set x [format %.3f [expr {$pemca_clkgen_side * $d}]]
    set y [format %.3f $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    select clear
}

# Label a port on metal
proc pemca_clkgen_port {name layer x1 y1 x2 y2 index} {
    pemca_clkgen_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw one phase half, mirrored by the side sign
proc pemca_clkgen_half {geometry} {
    global pemca_clkgen_side
    dict with geometry {}

    # Place the logic columns by name, centre, NMOS cell and width, PMOS cell and width
    set columns [list \
        buf  0.75  pemca_clkgen_n084 0.84 pemca_clkgen_p168 1.68 \
        nd3  2.25  pemca_clkgen_n100 1.00 pemca_clkgen_p084 0.84 \
        nd2  3.55  pemca_clkgen_n100 1.00 pemca_clkgen_p084 0.84 \
        nd1  4.85  pemca_clkgen_n100 1.00 pemca_clkgen_p084 0.84 \
        tg   6.15  pemca_clkgen_n042 0.42 pemca_clkgen_p042 0.42 \
        drv  7.45  pemca_clkgen_n200 2.00 pemca_clkgen_p400 4.00 \
        inv  8.75  pemca_clkgen_n042 0.42 pemca_clkgen_p084 0.84 \
        drvb 10.05 pemca_clkgen_n200 2.00 pemca_clkgen_p400 4.00]
    foreach {name d ncell nw pcell pw} $columns {
        set dx($name) $d
        pemca_clkgen_place $ncell $d [expr {$ynb + $nw / 2.0}]
        pemca_clkgen_place $pcell $d [expr {$ypt - $pw / 2.0}]
        set ntop($name) [expr {$ynb + $nw + 0.02}]
        set pbot($name) [expr {$ypt - $pw - 0.02}]
    }
    lassign $tracks t1 t2 t3 t4 t5
    set yn [expr {$ynb + 0.21}]
    set yp [expr {$ypt - 0.21}]

    # Join NMOS and PMOS gates across the channel
    foreach name {buf nd3 nd2 nd1 drv inv drvb} {
        pemca_clkgen_vwire poly $dx($name) $ypt $ynb 0.075
    }
    pemca_clkgen_vwire poly $dx(tg) $ypt $t1 0.075
    pemca_clkgen_vwire poly $dx(tg) $t4 $ynb 0.075

    # Strap sources to the rails
    foreach {name side} {buf 1 nd3 -1 drv -1 inv -1 drvb -1} {
        set d [expr {$dx($name) + 0.22 * $side}]
        pemca_clkgen_vwire li $d $ntop($name) $yvss_edge 0.085
    }
    foreach {name side} {buf 1 nd3 -1 nd2 1 nd1 -1 drv -1 inv -1 drvb -1} {
        set d [expr {$dx($name) + 0.22 * $side}]
        pemca_clkgen_vwire li $d $pbot($name) $yvdd_edge 0.085
    }

    # Bridge the NAND stack and its output into the transmission gate
    foreach {a b} {nd3 nd2 nd2 nd1 nd1 tg} {
        pemca_clkgen_hwire li [expr {$dx($a) + 0.22}] [expr {$dx($b) - 0.22}] $yn 0.085
    }
    foreach {a b} {nd3 nd2 nd1 tg} {
        pemca_clkgen_hwire li [expr {$dx($a) + 0.22}] [expr {$dx($b) - 0.22}] $yp 0.085
    }

    # Collect the NAND output on met1
    set dna [expr {$dx(tg) - 0.22}]
    set dbr [expr {($dx(nd3) + $dx(nd2)) / 2.0}]
    pemca_clkgen_mcon $dbr $yp
    pemca_clkgen_mcon $dna $yp
    pemca_clkgen_mcon $dna $yn
    pemca_clkgen_hwire m1 [expr {$dbr - 0.145}] [expr {$dna + 0.115}] $yp 0.115
    pemca_clkgen_vwire m1 $dna [expr {$yp - 0.115}] [expr {$yn + 0.145}] 0.115

    # Join the PMOS and NMOS drains of each gate on met1
    set dta [expr {$dx(tg) + 0.22}]
    set ddrv [expr {$dx(drv) + 0.22}]
    set dinv [expr {$dx(inv) + 0.22}]
    set ddrvb [expr {$dx(drvb) + 0.22}]
    set dbuf [expr {$dx(buf) - 0.22}]
    foreach d [list $dta $ddrv $dinv $ddrvb $dbuf] {
        pemca_clkgen_mcon $d $yp
        pemca_clkgen_mcon $d $yn
        pemca_clkgen_vwire m1 $d [expr {$yp - 0.145}] [expr {$yn + 0.145}] 0.115
    }

    # Tie the transmission gate on
    pemca_clkgen_pc $dx(tg) $t1
    set dtie [expr {$dx(tg) - 0.65}]
    pemca_clkgen_hwire li $dtie $dx(tg) $t1 0.085
    pemca_clkgen_mcon $dtie $t1
    pemca_clkgen_vwire m1 $dtie [expr {$t1 - 0.145}] $yvss 0.115
    pemca_clkgen_pc $dx(tg) $t4
    set dtie [expr {$dx(tg) + 0.65}]
    pemca_clkgen_hwire li $dx(tg) $dtie $t4 0.085
    pemca_clkgen_mcon $dtie $t4
    pemca_clkgen_vwire m1 $dtie $yvdd [expr {$t4 + 0.145}] 0.115

    # Feed the driver and inverter gates
    pemca_clkgen_mcon $dta $t2
    pemca_clkgen_pc $dx(drv) $t2
    pemca_clkgen_hwire li $dta $dx(drv) $t2 0.085
    pemca_clkgen_mcon $dna $t3
    pemca_clkgen_pc $dx(inv) $t3
    pemca_clkgen_hwire li $dna $dx(inv) $t3 0.085
    pemca_clkgen_mcon $dinv $t2
    pemca_clkgen_pc $dx(drvb) $t2
    pemca_clkgen_hwire li $dinv $dx(drvb) $t2 0.085

    # Contact the NAND gates
    pemca_clkgen_pc $dx(nd3) $t1
    pemca_clkgen_pc $dx(nd2) $t3
    pemca_clkgen_stack $dx(nd2) $t3
    pemca_clkgen_pc $dx(nd1) $t2
    pemca_clkgen_mcon $dx(nd1) $t2
    pemca_clkgen_vwire m1 $dx(nd1) $t2 $tclk 0.115
    pemca_clkgen_via $dx(nd1) $tclk

    # Land the cross-coupled input from the far delay chain
    pemca_clkgen_stack $dlane $t1
    pemca_clkgen_hwire li $dlane $dx(nd3) $t1 0.085
    pemca_clkgen_vwire m2 $dlane $yfar [expr {$t1 + 0.13}] 0.07

    # Route the phase gate complement down to the delay chain
    pemca_clkgen_via $ddrvb $t5
    pemca_clkgen_hwire m2 $dchain_in $ddrvb $t5 0.07
    pemca_clkgen_vwire m2 $dchain_in $ycp [expr {$t5 + 0.07}] 0.07

    # Draw the delay chain stages, last stage first
    set stages [list 2.25 3.55 4.85 6.15]
    set yhalf [expr {$chain_l / 2.0}]
    set ycn [expr {$ycnt - $yhalf - 0.29}]
    set ynd [expr {$ycn + $yhalf + 0.145}]
    set index 0
    foreach d $stages {
        pemca_clkgen_place pemca_clkgen_p042 $d $ycpc
        pemca_clkgen_place pemca_clkgen_nlong $d $ycn 90

        # Strap the PMOS source up and the NMOS source down
        pemca_clkgen_vwire li [expr {$d + 0.22}] [expr {$ycpc + 0.23}] [expr {-$yvdd_edge}] 0.085
        pemca_clkgen_vwire li $d $yvss2_edge [expr {$ycn - $yhalf - 0.23}] 0.085

        # Contact the PMOS gate below the device and the NMOS gate beside its end
        pemca_clkgen_vwire poly $d $ycp [expr {$ycpc - 0.21}] 0.075
        pemca_clkgen_pc $d $ycp
        set ypc [expr {$ycn + $yhalf - 0.165}]
        pemca_clkgen_rect poly [expr {$d + 0.30}] [expr {$ypc - 0.165}] \
            [expr {$d + 0.62}] [expr {$ycn + $yhalf}]
        pemca_clkgen_rect pc [expr {$d + 0.40}] [expr {$ypc - 0.085}] \
            [expr {$d + 0.57}] [expr {$ypc + 0.085}]
        pemca_clkgen_rect li [expr {$d + 0.40}] [expr {$ypc - 0.165}] \
            [expr {$d + 0.57}] [expr {$ycp + 0.085}]
        pemca_clkgen_hwire li [expr {$d - 0.17}] [expr {$d + 0.57}] $ycp 0.085

        # Join the drains on met1 and run li to the next gate
        pemca_clkgen_mcon [expr {$d - 0.22}] $ycpc
        pemca_clkgen_mcon [expr {$d - 0.145}] $ynd
        pemca_clkgen_rect m1 [expr {$d - 0.335}] [expr {$ynd - 0.145}] \
            [expr {$d - 0.03}] [expr {$ycpc + 0.145}]
        if {$index == 0} {
            pemca_clkgen_hwire li $dchain_out [expr {$d + 0.23}] $ynd 0.085
        } else {
            pemca_clkgen_hwire li [expr {$d - 0.90}] [expr {$d + 0.23}] $ynd 0.085
        }
        incr index
    }

    # Feed the chain input from the phase gate complement
    set d [lindex $stages end]
    pemca_clkgen_hwire li [expr {$d + 0.57}] $dchain_in $ycp 0.085
    pemca_clkgen_stack $dchain_in $ycp

    # Cross the centre line with the chain output to the far NAND
    pemca_clkgen_vwire li $dchain_out [expr {$ynear - 0.085}] [expr {$ynd + 0.085}] 0.085
    pemca_clkgen_stack $dchain_out $ynear
    pemca_clkgen_hwire m2 [expr {-$dlane - 0.07}] $dchain_out $ynear 0.07
}

proc draw_pemca_clkgen {} {
    global layout_dir pemca_clkgen_chain_l pemca_clkgen_side

    # Generate the device cells
    puts "pemca_clkgen: drawing"
    set common {guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0}
    foreach {name w} {n042 0.42 n084 0.84 n100 1 n200 2} {
        pemca_clkgen_device pemca_clkgen_$name sky130_fd_pr__nfet_01v8 \
            w $w l 0.15 nf 1 {*}$common
    }
    foreach {name w} {p042 0.42 p084 0.84 p168 1.68 p400 4} {
        pemca_clkgen_device pemca_clkgen_$name sky130_fd_pr__pfet_01v8 \
            w $w l 0.15 nf 1 {*}$common
    }
    pemca_clkgen_device pemca_clkgen_nlong sky130_fd_pr__nfet_01v8 \
        w 0.42 l $pemca_clkgen_chain_l nf 1 {*}$common

    # Start the top cell
    if {[lsearch [cellname list allcells] pemca_clkgen] >= 0} {
        cellname delete pemca_clkgen
    }
    cellname create pemca_clkgen
    load pemca_clkgen
    set savesnap [snap]
    snap internal

    # Put the VDD rail at y 0, the logic tier above it and the chain tier below
    set chain_l $pemca_clkgen_chain_l
    set ypt 4.45
    set ynb 6.42
    set tracks {4.77 5.11 5.45 5.79 6.13}
    lassign $tracks t1 t2 t3 t4 t5
    set yvss 8.86
    set ycpc -0.66
    set ycnt -1.55
    set ynd [expr {$ycnt - 0.145}]
    set ynd2 [expr {$ynd - 0.555}]
    set ycnb [expr {$ycnt - $chain_l - 0.58}]
    set yvss2 [expr {$ycnb - 0.44}]
    set half 11.0
    set geometry [dict create chain_l $chain_l ypt $ypt ynb $ynb tracks $tracks \
        yvss $yvss yvss_edge [expr {$yvss - 0.17}] yvdd 0.0 yvdd_edge 0.17 \
        ycnt $ycnt ycpc $ycpc ycp -1.19 yvss2_edge [expr {$yvss2 + 0.17}] \
        dlane 1.5 dchain_in 7.05 dchain_out 0.6]

    # Draw phase 1 on the left and phase 2 on the right
    foreach side {-1 1} tclk [list $t4 $t5] ynear [list $ynd $ynd2] yfar [list $ynd2 $ynd] {
        set pemca_clkgen_side $side
        pemca_clkgen_half [dict merge $geometry \
            [dict create tclk $tclk ynear $ynear yfar $yfar]]
    }

    # Draw the clock buffer on the centre line
    set pemca_clkgen_side -1
    pemca_clkgen_pc 0.75 $t3
    pemca_clkgen_hwire li 0.75 1.05 $t3 0.085
    pemca_clkgen_mcon 1.05 $t3
    pemca_clkgen_mcon 0.53 $t2
    pemca_clkgen_via 0.53 $t5
    set pemca_clkgen_side 1
    pemca_clkgen_pc 0.75 $t2
    pemca_clkgen_hwire li -0.53 0.75 $t2 0.085
    pemca_clkgen_via 0.53 $t4

    # Run the clock and enable lines on met2
    pemca_clkgen_abs m2 -4.85 [expr {$t4 - 0.07}] 0.53 [expr {$t4 + 0.07}]
    pemca_clkgen_abs m2 -0.53 [expr {$t5 - 0.07}] 4.85 [expr {$t5 + 0.07}]
    pemca_clkgen_abs m2 -3.55 [expr {$t3 - 0.07}] 3.55 [expr {$t3 + 0.07}]

    # Draw the supply rails and taps
    foreach {y tap contact} [list 0.0 nsubdiff nsc $yvss psubdiff psc $yvss2 psubdiff psc] {
        pemca_clkgen_abs $tap -$half [expr {$y - 0.17}] $half [expr {$y + 0.17}]
        pemca_clkgen_abs li -$half [expr {$y - 0.17}] $half [expr {$y + 0.17}]
        pemca_clkgen_abs $contact [expr {0.2 - $half}] [expr {$y - 0.085}] \
            [expr {$half - 0.2}] [expr {$y + 0.085}]
        pemca_clkgen_abs mcon [expr {0.2 - $half}] [expr {$y - 0.085}] \
            [expr {$half - 0.2}] [expr {$y + 0.085}]
        pemca_clkgen_abs m1 -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}]
    }

    # Cover both PMOS rows and the wells of the device cells with one n-well
    pemca_clkgen_abs nwell [expr {-$half - 0.18}] [expr {$ycpc - 0.52}] \
        [expr {$half + 0.18}] [expr {$ypt + 0.31}]

    # Join the two VSS rails at both edges
    foreach side {-1 1} {
        set pemca_clkgen_side $side
        set d [expr {$half - 0.2}]
        pemca_clkgen_via $d $yvss
        pemca_clkgen_via $d $yvss2
        pemca_clkgen_vwire m2 $d $yvss2 $yvss 0.13
    }

    # Label the ports in the order of the schematic
    pemca_clkgen_port VDD m1 -0.2 -0.2 0.2 0.2 1
    pemca_clkgen_port VSS m1 -0.2 [expr {$yvss - 0.2}] 0.2 [expr {$yvss + 0.2}] 2
    pemca_clkgen_port EN m2 -0.07 [expr {$t3 - 0.07}] 0.07 [expr {$t3 + 0.07}] 3
    pemca_clkgen_port CLK m1 -1.195 [expr {$t3 - 0.145}] -0.905 [expr {$t3 + 0.145}] 4
    pemca_clkgen_port P1 m1 -7.785 $t1 -7.555 $t3 5
    pemca_clkgen_port P1B m2 -9.0 [expr {$t5 - 0.07}] -8.8 [expr {$t5 + 0.07}] 6
    pemca_clkgen_port P2 m1 7.555 $t1 7.785 $t3 7
    pemca_clkgen_port P2B m2 8.8 [expr {$t5 - 0.07}] 9.0 [expr {$t5 + 0.07}] 8

    # Save the cell and its devices
    set cells [list pemca_clkgen_n042 pemca_clkgen_n084 pemca_clkgen_n100 \
        pemca_clkgen_n200 pemca_clkgen_p042 pemca_clkgen_p084 pemca_clkgen_p168 \
        pemca_clkgen_p400 pemca_clkgen_nlong pemca_clkgen]
    set here [pwd]
    cd $layout_dir
    foreach cell $cells {
        load $cell
        save $cell
    }
    cd $here
    snap $savesnap
    puts "pemca_clkgen: wrote [llength $cells] cells to $layout_dir"
}
