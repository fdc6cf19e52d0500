crashbackups stop
drc off
snap internal
units microns
# start from nothing, whatever an earlier run left in this folder
file delete -force sar_dac.gds
load sar_dac

# A half's own coordinates, in um: unit (c, r) sits at (c * P, r * P), c = 1 to 32 from the outer
# edge and r = 1 the row next to the drivers. The P half lies left of x = 0 and the N half is its
# mirror image.
set P 3.5
# Dummies sit D from the outer units, not P, so the top-plate mesh runs E past the last units as
# it does between them: an edge unit then sees within 0.002 fF of an inner unit's wire capacitance
# to its top plate (at pitch P the mesh could run 1.04 um past, which costs 0.075 fF a side).
set D 5.0
set E 2.5
set GAP 0.5

# Row 1 holds bits 4 to 0 and the terminating unit t, centred along it, next to their drivers.
set row1 {4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0 t 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4}
# Rows 2 to 32 hold one bit each, in common centroid about row 17: a row d rows from it holds bit 9
# for odd d, bit 8 for d = 2, 6, 10, 14, bit 7 for d = 4, 12, bit 6 for d = 8 and bit 5 for d = 0.
# Whole rows keep one bottom-plate track a row, laid alike under every unit.
set rows {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9 5 9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set msb {9 8 7 6 5}
# Bits 9 to 5: a track in each row, trunks under the outer dummy column, drivers at gaps 1 to 5.
# Bits 4 to 0 and t: a track each under row 1, offset in y, dropping at a gap near the centre.
# Tracks 1.05 um off the row's centre couple more to the top plate through the gaps, so the short
# ones (bit 1, t) take those places and bit 4's, across the whole row, the centre.
set lsb_track {1 -1.05 2 -0.63 4 -0.21 3 0.21 0 0.63 t 1.05}
set lsb_gap {4 14 2 15 0 16 t 17 1 18 3 19}
set vss_gaps {7 10 12 21 24 27 30}

set cols [llength $row1]
set nrows [expr {[llength $rows] + 1}]
set xl [expr {$P - $D}]
set xr [expr {$cols * $P + $D}]
set yb [expr {$P - $D}]
set yt [expr {$nrows * $P + $D}]
set XI [expr {$xr + 1.6 + $GAP}]

# Driver row, below the dummies
set yjog0 -3.7     ;# channel of M4 jogs from the trunks to the bit 9..5 drivers, 0.5 apart
set yV {-7.0 -6.4} ;# VDD rail: ntap and Metal1
set yW {-9.7 -6.1} ;# NWell
set yP -8.5
set yN -10.6
set yS {-12.0 -11.4} ;# VSS rail: ptap and Metal1
set yO -9.55       ;# output via stack
set yPin -12.9

proc fixed {v} { return [format %.3f $v] }

# Paint and label in a half's coordinates; side s = 1 (P) or -1 (N, mirrored).
proc paint_box {layer x1 y1 x2 y2} {
    global s XI
    set a [expr {$s * ($x1 - $XI)}]
    set b [expr {$s * ($x2 - $XI)}]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [fixed $a]um [fixed $y1]um [fixed $b]um [fixed $y2]um
    paint $layer
}
proc paint_square {layer x y {h 0.1}} { paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc pin_label {text layer x y} {
    paint_square $layer $x $y
    global s XI
    box values [fixed [expr {$s * ($x - $XI)}]]um [fixed $y]um [fixed [expr {$s * ($x - $XI)}]]um [fixed $y]um
    label $text c $layer
}
# magic::gencell redraws its cell at each call (12 minutes for the array): make it once, place it.
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w 2.0 l 2.0]
proc unit {name x y} {
    global unit_cell
    device $name $unit_cell $x $y
}
proc device {name cell x y} {
    global s XI
    box values [fixed [expr {$s * ($x - $XI)}]]um [fixed $y]um [fixed [expr {$s * ($x - $XI)}]]um [fixed $y]um
    if {$s > 0} { getcell $cell child 0 0 } else { getcell $cell child 0 0 h }
    identify $name
}

set nmos(s) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 0.13 viasrc 0 viadrn 0 viagate 0]
set pmos(s) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.15 l 0.13 viasrc 0 viadrn 0 viagate 0]
set nmos(m) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.4 l 0.13 viasrc 0 viadrn 0 viagate 0]
set pmos(m) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.35 l 0.13 viasrc 0 viadrn 0 viagate 0]
# Pad centres of the generators' cells: gate pads at +-g, drain pad at -d (source at +d)
array set gN {s 0.37 m 0.42}
array set dN {s 0.285 m 0.255}
array set gP {s 0.37 m 0.895}
array set dP {s 0.285 m 0.255}

proc gapx {g} { global P; return [expr {$g * $P + 1.75}] }

# An inverter centred at xd: output on Metal3 at xd - 0.77 up to ytop, input on Metal2 at xd.
proc driver {name size xd ytop {tied 0}} {
    global nmos pmos gN dN gP dP yN yP yO yV yS yPin
    device ${name}_n $nmos($size) $xd $yN
    device ${name}_p $pmos($size) $xd $yP
    paint_box m1 [expr {$xd - 0.105}] [expr {$yN + $gN($size)}] [expr {$xd + 0.105}] [expr {$yP - $gP($size)}]
    # drains
    paint_box m1 [expr {$xd - 0.9}] [expr {$yN - 0.08}] [expr {$xd - $dN($size)}] [expr {$yN + 0.08}]
    paint_box m1 [expr {$xd - 0.9}] [expr {$yN - 0.1}] [expr {$xd - 0.64}] [expr {$yP + 0.1}]
    paint_box m1 [expr {$xd - 0.9}] [expr {$yP - 0.08}] [expr {$xd - $dP($size)}] [expr {$yP + 0.08}]
    paint_square via1 [expr {$xd - 0.77}] $yO
    paint_square m2 [expr {$xd - 0.77}] $yO 0.2
    paint_square via2 [expr {$xd - 0.77}] $yO
    paint_box m3 [expr {$xd - 0.9}] [expr {$yO - 0.2}] [expr {$xd - 0.64}] $ytop
    # sources to the rails
    paint_box m1 [expr {$xd + $dN($size)}] [expr {$yN - 0.08}] [expr {$xd + 0.85}] [expr {$yN + 0.08}]
    paint_box m1 [expr {$xd + 0.6}] [expr {[lindex $yS 1] - 0.05}] [expr {$xd + 0.85}] [expr {$yN + 0.08}]
    paint_box m1 [expr {$xd + $dP($size)}] [expr {$yP - 0.08}] [expr {$xd + 0.85}] [expr {$yP + 0.08}]
    paint_box m1 [expr {$xd + 0.6}] [expr {$yP - 0.08}] [expr {$xd + 0.85}] [expr {[lindex $yV 0] + 0.05}]
    # the outer gate pads, alone on Metal1, grow to its least area (M1.d), clear of the drain pads
    paint_box m1 [expr {$xd - 0.22}] [expr {$yN - $gN($size) - 0.105}] [expr {$xd + 0.22}] [expr {$yN - $gN($size) + 0.105}]
    paint_box m1 [expr {$xd - 0.22}] [expr {$yP + $gP($size) - 0.105}] [expr {$xd + 0.22}] [expr {$yP + $gP($size) + 0.105}]
    if {$tied} {
        # the terminating unit's driver: input on VDD, from the PMOS's upper gate pad
        paint_box m1 [expr {$xd - 0.105}] [expr {$yP + $gP($size)}] [expr {$xd + 0.105}] [expr {[lindex $yV 0] + 0.05}]
    } else {
        paint_square via1 $xd [expr {$yN - $gN($size)}]
        paint_box m2 [expr {$xd - 0.1}] $yPin [expr {$xd + 0.1}] [expr {$yN - $gN($size) + 0.15}]
    }
}

foreach side {p n} s_ {1 -1} {
    set s $s_

    # UNITS
    for {set r 1} {$r <= $nrows} {incr r} {
        for {set c 1} {$c <= $cols} {incr c} {
            set bit [expr {$r == 1 ? [lindex $row1 [expr {$c - 1}]] : [lindex $rows [expr {$r - 2}]]}]
            unit ${side}_r${r}_c${c}_b$bit [expr {$c * $P}] [expr {$r * $P}]
        }
    }

    # DUMMY RING: both plates on VSS
    for {set c 0} {$c <= $cols + 1} {incr c} {
        set x [expr {$c == 0 ? $xl : $c > $cols ? $xr : $c * $P}]
        unit ${side}_dummy_b$c $x $yb
        unit ${side}_dummy_t$c $x $yt
    }
    for {set r 1} {$r <= $nrows} {incr r} {
        unit ${side}_dummy_l$r $xl [expr {$r * $P}]
        unit ${side}_dummy_r$r $xr [expr {$r * $P}]
    }
    foreach {layer h} {m5 1.6 m6 0.82} {
        paint_box $layer [expr {$xl - $h}] [expr {$yb - $h}] [expr {$xr + $h}] [expr {$yb + $h}]
        paint_box $layer [expr {$xl - $h}] [expr {$yt - $h}] [expr {$xr + $h}] [expr {$yt + $h}]
        paint_box $layer [expr {$xl - $h}] [expr {$yb - $h}] [expr {$xl + $h}] [expr {$yt + $h}]
        paint_box $layer [expr {$xr - $h}] [expr {$yb - $h}] [expr {$xr + $h}] [expr {$yt + $h}]
    }
    # TopVia1 from the dummies' TopMetal1 to their Metal5, between neighbours
    for {set c 1} {$c < $cols} {incr c} {
        paint_square via5 [gapx $c] $yb 0.31
        paint_square via5 [gapx $c] $yt 0.31
    }
    for {set r 1} {$r < $nrows} {incr r} {
        paint_square via5 $xl [expr {$r * $P + 1.75}] 0.31
        paint_square via5 $xr [expr {$r * $P + 1.75}] 0.31
    }

    # TOP PLATE: a TopMetal1 mesh, a strip over every row and every column
    for {set c 1} {$c <= $cols} {incr c} {
        paint_box m6 [expr {$c * $P - 0.82}] [expr {$P - $E}] [expr {$c * $P + 0.82}] [expr {$nrows * $P + $E}]
    }
    for {set r 1} {$r <= $nrows} {incr r} {
        paint_box m6 [expr {$P - $E}] [expr {$r * $P - 0.82}] [expr {$cols * $P + $E}] [expr {$r * $P + 0.82}]
    }
    pin_label top_$side m6 $P $P

    # BITS 9 TO 5: Via4 from each plate to the row's Metal4 track, Via3 to the bit's Metal3 trunk
    # under the outer dummy column, an M4 jog in the channel, and the driver at a gap.
    # Bit 9's trunk runs nearest the units: that place couples 0.16 fF more to the top plate than
    # the outermost, and makes up for row 1's extra track capacitance in bits 4 to 0 (0.3 fF).
    set k 0
    foreach bit $msb {
        set xt($bit) [expr {$xl + 0.84 - 0.42 * $k}]
        set yj($bit) [expr {$yjog0 - 0.5 * $k}]
        set top($bit) $yj($bit)
        incr k
    }
    for {set r 2} {$r <= $nrows} {incr r} {
        set bit [lindex $rows [expr {$r - 2}]]
        set y [expr {$r * $P}]
        paint_box m4 [expr {$xl - 1.1}] [expr {$y - 0.1}] [expr {$cols * $P + 1.45}] [expr {$y + 0.1}]
        for {set c 1} {$c <= $cols} {incr c} { paint_square via4 [expr {$c * $P + 1.3}] $y }
        paint_square via3 $xt($bit) $y
        set top($bit) $y
    }
    set k 0
    foreach bit $msb {
        incr k
        set xo [gapx $k]
        paint_box m3 [expr {$xt($bit) - 0.1}] [expr {$yj($bit) - 0.15}] [expr {$xt($bit) + 0.1}] [expr {$top($bit) + 0.15}]
        paint_box m4 [expr {$xt($bit) - 0.15}] [expr {$yj($bit) - 0.1}] [expr {$xo + 0.15}] [expr {$yj($bit) + 0.1}]
        paint_square via3 $xt($bit) $yj($bit)
        paint_square via3 $xo $yj($bit)
        driver ${side}_driver$bit [expr {$bit == 9 ? "m" : "s"}] [expr {$xo + 0.77}] [expr {$yj($bit) + 0.15}]
        pin_label dac_$side$bit m2 [expr {$xo + 0.77}] [expr {$yPin + 0.2}]
    }

    # BITS 4 TO 0 AND t: a Metal4 track each under row 1, offset in y, dropping on Metal3 at a gap
    # near the centre to its driver
    foreach {bit dy} $lsb_track {
        set y [expr {$P + $dy}]
        set xo [gapx [dict get $lsb_gap $bit]]
        set lo $xo
        set hi $xo
        for {set c 1} {$c <= $cols} {incr c} {
            if {[lindex $row1 [expr {$c - 1}]] ne $bit} continue
            set x [expr {$c * $P + 1.3}]
            paint_square via4 $x $y
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        paint_box m4 [expr {$lo - 0.15}] [expr {$y - 0.1}] [expr {$hi + 0.15}] [expr {$y + 0.1}]
        paint_square via3 $xo $y
        if {$bit eq "t"} {
            driver ${side}_driver_termination s [expr {$xo + 0.77}] [expr {$y + 0.15}] 1
        } else {
            driver ${side}_driver$bit s [expr {$xo + 0.77}] [expr {$y + 0.15}]
            pin_label dac_$side$bit m2 [expr {$xo + 0.77}] [expr {$yPin + 0.2}]
        }
    }

    # RAILS: VDD on an ntap in one NWell, VSS on a ptap, both joined to the other half at x = 0
    set x0 [expr {$xl - 1.6}]
    paint_box nwell [expr {$x0 - 0.5}] [lindex $yW 0] $XI [lindex $yW 1]
    paint_box nsd $x0 [lindex $yV 0] $XI [lindex $yV 1]
    paint_box psd $x0 [lindex $yS 0] $XI [lindex $yS 1]
    foreach {tap y} [list nsc [expr {([lindex $yV 0] + [lindex $yV 1]) / 2}] psc [expr {([lindex $yS 0] + [lindex $yS 1]) / 2}]] {
        paint_box $tap [expr {$x0 + 0.2}] [expr {$y - 0.08}] $XI [expr {$y + 0.08}]
    }
    paint_box m1 $x0 [lindex $yV 0] $XI [lindex $yV 1]
    paint_box m1 $x0 [lindex $yS 0] $XI [lindex $yS 1]
    # the dummies' VSS reaches the ptap through stacked vias at spare gaps
    set yv [expr {([lindex $yS 0] + [lindex $yS 1]) / 2}]
    foreach g $vss_gaps {
        set x [gapx $g]
        paint_square via4 $x $yb
        paint_square m4 $x $yb 0.2
        paint_square via3 $x $yb
        paint_box m3 [expr {$x - 0.13}] [expr {$yv - 0.2}] [expr {$x + 0.13}] [expr {$yb + 0.2}]
        paint_square via2 $x $yv
        paint_square m2 $x $yv 0.2
        paint_square via1 $x $yv
    }
    if {$side eq "p"} {
        pin_label vdd m1 $x0 [expr {[lindex $yV 0] + 0.3}]
        pin_label vss m1 $x0 [expr {[lindex $yS 0] + 0.3}]
    }
}

select top cell
gds write sar_dac.gds
puts "sar_dac.gds written"
quit -noprompt
