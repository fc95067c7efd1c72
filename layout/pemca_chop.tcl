# PEMCA chopper quad layout

# Gate net of every switch device
set pemca_chop_gates {
    XN1 P1
    XP1 P1B
    XN2 P1
    XP2 P1B
    XN3 P2
    XP3 P2B
    XN4 P2
    XP4 P2B
}

# Quadrants as {x sign, y sign, NMOS, PMOS}
# Each signal net joins two neighbouring quadrants: AP and AN down the left and right
# sides, BP and BN across the top and bottom rows. The phases sit on the diagonals.
set pemca_chop_quadrants {
    {-1  1 XN1 XP1}
    { 1  1 XN4 XP4}
    {-1 -1 XN3 XP3}
    { 1 -1 XN2 XP2}
}

# Gate tracks from the devices outward, the same in both channels
# Mirrored channels keep the clock coupling into AP and AN, and into BP and BN, equal. The
# phases alternate so that P1 and P2 differ by one track pitch only.
set pemca_chop_tracks {P1 P2 P1B P2B}

# Gate links outside the substrate ring as {net x}
set pemca_chop_links {P1 -3.46 P1B -3.90 P2 3.46 P2B 3.90}

# Format a length in um for Magic
proc pemca_chop_um {value} {
    return "[format %.3f $value]um"
}

# Paint a rectangle given in um, mirrored by the quadrant signs
proc pemca_chop_paint {sx sy x1 y1 x2 y2 layer} {
    set xa [expr {$sx * $x1}]
    set xb [expr {$sx * $x2}]
    set ya [expr {$sy * $y1}]
    set yb [expr {$sy * $y2}]
    box values [pemca_chop_um [expr {min($xa, $xb)}]] [pemca_chop_um [expr {min($ya, $yb)}]] \
        [pemca_chop_um [expr {max($xa, $xb)}]] [pemca_chop_um [expr {max($ya, $yb)}]]
    paint $layer
}

# Drop a via1 with its metal1 and metal2 landings centred on a point
proc pemca_chop_via1 {sx sy x y} {
    pemca_chop_paint $sx $sy [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] metal1
    pemca_chop_paint $sx $sy [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] metal2
    pemca_chop_paint $sx $sy [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
}

# Draw one device cell with the kit generator under the given name
proc pemca_chop_device {name device parameters} {
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    set parameters [sky130::${device}_check $parameters]
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw $parameters
    property library sky130
    property gencell $device
    property parameters $parameters
}

# Return the bottom edge of a device cell's diffusion in um
proc pemca_chop_diff_bottom {name} {
    load $name -silent
    select top cell
    select area pdiff,ndiff
    set bottom [lindex [select bbox] 1]
    select clear
    return [expr {$bottom * [cif scale out]}]
}

# Draw the chopper quad into $layout_dir
proc draw_pemca_chop {} {
    global layout_dir pemca_chop_gates pemca_chop_quadrants pemca_chop_tracks pemca_chop_links
    puts "pemca_chop: drawing"

    # Clear an earlier drawing from this session, the quad before its devices
    foreach cell {pemca_chop pemca_chop_nfet pemca_chop_pfet} {
        if {[lsearch [cellname list allcells] $cell] >= 0} {
            cellname delete $cell
        }
    }

    # Generate one NMOS and one PMOS, gate contact on the outer end only
    set switch {w 8 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 viagate 100}
    pemca_chop_device pemca_chop_nfet sky130_fd_pr__nfet_01v8 $switch
    pemca_chop_device pemca_chop_pfet sky130_fd_pr__pfet_01v8 $switch
    set origin(nfet) [expr {-[pemca_chop_diff_bottom pemca_chop_nfet]}]
    set origin(pfet) [expr {-[pemca_chop_diff_bottom pemca_chop_pfet]}]

    cellname create pemca_chop
    load pemca_chop -silent

    # Floorplan in um, for the top right quadrant
    # The strap outside each device carries A and the inner one B, so A faces the VSS ring
    # where B faces the VDD tap, at the same spacing. The track heights give A and B the
    # same metal2 length.
    set row_gap 0.3
    set device_height 8.0
    set pmos_x 0.85
    set nmos_x 2.15
    set strap 0.22
    set a_track 0.63
    set b_track 1.1
    set gate_track 8.35
    set track_pitch 0.5
    set well_x 1.43
    set well_y 8.8
    set ring_x 2.85
    set ring_y 10.69
    set ring_width 0.32
    set link_x [expr {$nmos_x + $strap}]
    set track_end [expr {[lindex $pemca_chop_links end] + 0.18}]
    set guard_x [expr {[lindex $pemca_chop_links end] + 0.44}]

    # Place the devices, mirrored into the four quadrants
    foreach quadrant $pemca_chop_quadrants {
        lassign $quadrant sx sy nmos pmos
        set flip [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $sx,$sy]
        foreach {device kind x} [list $nmos nfet $nmos_x $pmos pfet $pmos_x] {
            set y [expr {$sy * ($row_gap + $origin($kind))}]
            box values 0 0 0 0
            getcell pemca_chop_$kind $flip child 0 0 parent [pemca_chop_um [expr {$sx * $x}]] [pemca_chop_um $y]
            identify $device
        }
    }

    # Join the A straps down the side link and the B straps across the row
    foreach quadrant $pemca_chop_quadrants {
        lassign $quadrant sx sy
        pemca_chop_paint $sx $sy [expr {$pmos_x + $strap - 0.16}] [expr {$a_track - 0.15}] [expr {$link_x + 0.15}] [expr {$a_track + 0.15}] metal2
        pemca_chop_paint $sx $sy [expr {$link_x - 0.15}] [expr {-$a_track - 0.15}] [expr {$link_x + 0.15}] [expr {$a_track + 0.15}] metal2
        pemca_chop_via1 $sx $sy [expr {$nmos_x + $strap}] $a_track
        pemca_chop_via1 $sx $sy [expr {$pmos_x + $strap}] $a_track
        pemca_chop_paint $sx $sy 0 [expr {$b_track - 0.15}] [expr {$nmos_x - $strap + 0.16}] [expr {$b_track + 0.15}] metal2
        pemca_chop_via1 $sx $sy [expr {$nmos_x - $strap}] $b_track
        pemca_chop_via1 $sx $sy [expr {$pmos_x - $strap}] $b_track
    }

    # Lay the gate tracks in both channels
    set index 0
    foreach net $pemca_chop_tracks {
        incr index
        set top($net) [expr {$gate_track + $track_pitch * $index}]
        foreach sy {1 -1} {
            pemca_chop_paint 1 $sy -$track_end [expr {$top($net) - 0.15}] $track_end [expr {$top($net) + 0.15}] metal2
        }
    }

    # Close each channel with VSS tracks and the links with VSS guards, so every gate track
    # and link has the same neighbours
    set shields [list $gate_track [expr {$gate_track + $track_pitch * ($index + 1)}]]
    set guard_end [expr {$guard_x + 0.18}]
    foreach sx {1 -1} {
        pemca_chop_paint $sx 1 [expr {$guard_x - 0.15}] [expr {-[lindex $shields end] - 0.16}] [expr {$guard_x + 0.15}] [expr {[lindex $shields end] + 0.16}] metal1
    }
    foreach y $shields {
        foreach sy {1 -1} {
            pemca_chop_paint 1 $sy -$guard_end [expr {$y - 0.15}] $guard_end [expr {$y + 0.15}] metal2
            foreach sx {1 -1} {
                pemca_chop_via1 $sx $sy [expr {$ring_x + $ring_width / 2.0}] $y
                pemca_chop_via1 $sx $sy $guard_x $y
            }
        }
    }

    # Link the two tracks of each gate net outside the ring
    foreach {net x} $pemca_chop_links {
        pemca_chop_paint 1 1 [expr {$x - 0.15}] [expr {-$top($net) - 0.16}] [expr {$x + 0.15}] [expr {$top($net) + 0.16}] metal1
        foreach sy {1 -1} {
            pemca_chop_via1 1 $sy $x $top($net)
        }
    }

    # Run every gate contact out to the track its table entry names
    set pad [expr {$row_gap + $device_height + 0.16}]
    foreach quadrant $pemca_chop_quadrants {
        lassign $quadrant sx sy nmos pmos
        foreach {device x} [list $nmos $nmos_x $pmos $pmos_x] {
            set y $top([dict get $pemca_chop_gates $device])
            pemca_chop_paint $sx $sy [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$y + 0.16}] metal1
            pemca_chop_via1 $sx $sy $x $y
        }
    }

    # Tie the n-well to VDD down the middle
    set tap_y [expr {$row_gap + $device_height}]
    pemca_chop_paint 1 1 -$well_x -$well_y $well_x $well_y nwell
    pemca_chop_paint 1 1 -0.17 -$tap_y 0.17 $tap_y nsd
    pemca_chop_paint 1 1 -0.125 [expr {-$tap_y + 0.02}] 0.125 [expr {$tap_y - 0.02}] locali
    pemca_chop_paint 1 1 -0.085 [expr {-$tap_y + 0.1}] 0.085 [expr {$tap_y - 0.1}] nsc
    pemca_chop_paint 1 1 -0.085 [expr {-$tap_y + 0.1}] 0.085 [expr {$tap_y - 0.1}] mcon
    pemca_chop_paint 1 1 -0.15 [expr {-$tap_y + 0.04}] 0.15 [expr {$tap_y - 0.04}] metal1

    # Tie the substrate to VSS with a ring between the devices and the gate links
    set ring_x2 [expr {$ring_x + $ring_width}]
    set ring_y2 [expr {$ring_y + $ring_width}]
    set sides {}
    foreach sign {1 -1} {
        lappend sides 1 $sign [list -$ring_x2 $ring_y $ring_x2 $ring_y2]
        lappend sides $sign 1 [list $ring_x -$ring_y2 $ring_x2 $ring_y2]
    }
    foreach {layer grow} {psd 0.05 locali 0.01 psc -0.075 mcon -0.075 metal1 0} {
        foreach {sx sy side} $sides {
            lassign $side x1 y1 x2 y2
            pemca_chop_paint $sx $sy [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}] $layer
        }
    }

    # Label the ports in the order of the subcircuit
    set left [expr {0.3 - $track_end}]
    set right [expr {$track_end - 0.3}]
    set ports [list \
        VDD metal1 [list -0.15 -0.15 0.15 0.15] \
        VSS metal1 [list -0.15 $ring_y 0.15 $ring_y2] \
        P1 metal2 [list -$track_end [expr {$top(P1) - 0.15}] $left [expr {$top(P1) + 0.15}]] \
        P1B metal2 [list -$track_end [expr {$top(P1B) - 0.15}] $left [expr {$top(P1B) + 0.15}]] \
        P2 metal2 [list $right [expr {$top(P2) - 0.15}] $track_end [expr {$top(P2) + 0.15}]] \
        P2B metal2 [list $right [expr {$top(P2B) - 0.15}] $track_end [expr {$top(P2B) + 0.15}]] \
        AP metal2 [list [expr {-$link_x - 0.15}] -0.15 [expr {-$link_x + 0.15}] 0.15] \
        AN metal2 [list [expr {$link_x - 0.15}] -0.15 [expr {$link_x + 0.15}] 0.15] \
        BP metal2 [list -0.15 [expr {$b_track - 0.15}] 0.15 [expr {$b_track + 0.15}]] \
        BN metal2 [list -0.15 [expr {-$b_track - 0.15}] 0.15 [expr {-$b_track + 0.15}]] \
    ]
    set index 0
    foreach {name layer area} $ports {
        incr index
        lassign $area x1 y1 x2 y2
        box values [pemca_chop_um $x1] [pemca_chop_um $y1] [pemca_chop_um $x2] [pemca_chop_um $y2]
        label $name c $layer
        port make $index
    }

    # Write the quad and its device cells into the layout folder
    select clear
    set here [pwd]
    cd $layout_dir
    foreach cell {pemca_chop_nfet pemca_chop_pfet pemca_chop} {
        load $cell -silent
        save $cell
    }
    cd $here
    puts "pemca_chop: written to $layout_dir"
}
