# cell  name  type  W(um)  L(um)  nf  nets (d s g b)
set devices {
    orrbq_ssf    M1    nfet  0.5   20   1   {X_S O_S VIN VSSA}
    orrbq_ssf    M2    nfet  1     19   1   {O_S VSSA X_S VSSA}
    orrbq_fvf    M3    pfet  6     15   1   {X_F O_F O_S O_F}
    orrbq_fvf    M4    pfet  500   0.5  25  {O_F VT X_F VT}
    orrbq_branch P1    pfet  128   8    16  {X_S VM VSSA VM}
    orrbq_branch P2    pfet  128   8    16  {O_S VM VSSA VM}
    orrbq_branch MS    nfet  8     8    8   {X_F VM G VSSA}
    orrbq_branch MD    nfet  1     8    1   {G VMR G VSSA}
    orrbq_branch PV    pfet  32    8    4   {VSSA VMR VSSA VMR}
    orrbq_branch MTD   nfet  4     16   1   {IAMP VSSA IAMP VSSA}
    orrbq_branch MT    nfet  4     16   1   {TAIL VSSA IAMP VSSA}
    orrbq_branch MA1   nfet  2     4    1   {VDDA TAIL IREP VSSA}
    orrbq_branch MA2   nfet  2     4    1   {AO TAIL VTS VSSA}
    orrbq_branch PA1   pfet  40    2    4   {AO VDDA AO VDDA}
    orrbq_branch PA2   pfet  40    2    4   {G VDDA AO VDDA}
    orrbq_branch PR1   pfet  80    0.5  4   {YR IREP YR IREP}
    orrbq_branch PR2   pfet  0.42  16   1   {VSSA YR VSSA YR}
    orrbq_branch MC1   nfet  0.5   20   1   {VCM VH VCM VSSA}
    orrbq_branch MC2   nfet  36    1    4   {VH VSSA VH VSSA}
    orrbq_branch MSN1  nfet  1     19   1   {SU1 VSSA X_S VSSA}
    orrbq_branch MSN2  nfet  1     19   1   {SU2 SU1 X_S VSSA}
    orrbq_branch MSN3  nfet  1     19   1   {SU3 SU2 X_S VSSA}
    orrbq_branch MSN4  nfet  1     19   1   {ISR SU3 X_S VSSA}
    orrbq_branch NSU   nfet  0.42  0.5  1   {SUB VSSA ISR VSSA}
    orrbq_branch PSUI  pfet  0.84  0.5  1   {SUB VDDA ISR VDDA}
    orrbq_branch PSW   pfet  0.42  1    1   {X_S ISU SUB VDDA}
    orrbq_branch PA3   pfet  40    2    4   {VCP VDDA AO VDDA}
    orrbq_branch MVR   nfet  0.84  16   1   {VCP VSSA IAMP VSSA}
    orrbq_branch PSV   pfet  0.42  1    1   {VT ISV VCP VDDA}
    orrbq_branch PFD   pfet  240   0.5  12  {FD IREP X_F IREP}
    orrbq_branch MFR1  nfet  0.42  16   1   {FD FR IAMP VSSA}
    orrbq_branch MFR2  nfet  0.42  16   1   {FR VSSA IAMP VSSA}
    orrbq_branch NFI   nfet  0.42  0.5  1   {FDB VSSA FD VSSA}
    orrbq_branch PFI   pfet  0.84  0.5  1   {FDB VT FD VT}
    orrbq_branch MFS   nfet  0.42  0.5  1   {X_F FK FDB VSSA}
    orrbq_branch MFK   nfet  12    1    2   {FK VSSA IAMP VSSA}
}

# cell  name  units of 30 x 30 um  nets (top bottom)
set capacitors {
    orrbq_ssf    C1  22  {X_S O_S}
    orrbq_ssf    C2  38  {O_S VSSA}
    orrbq_fvf    C1  36  {X_F O_F}
    orrbq_fvf    C2  37  {O_F VT}
    orrbq_branch CT  22  {VT VSSA}
}

# row order, matched groups as {pattern A B}
set rows {
    orrbq_ssf    {M1 M2}
    orrbq_fvf    {M3 M4}
    orrbq_branch {{ABBA P1 P2} PV {ABA MS MD} {ABBA MA1 MA2} MTD MT
                  {ABBA PA1 PA2} PA3 MVR PSV PR1 PR2 MC1 MC2
                  MSN1 MSN2 MSN3 MSN4 NSU PSUI PSW
                  PFD MFR1 MFR2 NFI PFI MFS MFK}
}

set ports {
    orrbq_ssf    {VIN X_S O_S VSSA}
    orrbq_fvf    {VT O_S O_F X_F VSSA}
    orrbq_branch {VDDA VSSA VT VTS X_F VM X_S O_S VCM IREP IAMP ISU ISR ISV}
}

set outdir [file normalize build/layout]
file mkdir $outdir
addpath $outdir
drc off
undo disable
snap internal

# coordinates in internal units of 5 nm
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 40; square metal2 $x $y 40; square via1 $x $y 26 }
proc via2 {x y} { square metal2 $x $y 50; square metal3 $x $y 50; square via2 $x $y 28 }
proc via3 {x y} { square metal3 $x $y 50; square metal4 $x $y 50; square via3 $x $y 32 }

# generated cells and their geometry
set generated [dict create]

proc rects_of {file} {
    set layer ""
    set result [dict create]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend result $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> bbox]} { dict set result bbox $bbox }
    }
    close $handle
    return $result
}

# terminal geometry is read back from the generated cell's file
proc generate {device params} {
    global generated outdir current
    set key [list $device {*}$params]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set name [magic::gencell_makecell sky130::$device {*}$params]
    load $name
    save $outdir/$name
    load $current
    set geometry [rects_of $outdir/$name.mag]
    dict set geometry name $name
    dict set generated $key $geometry
    return $geometry
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# one transistor instance: terminal pads, gate bar and body tie
set links {}
proc link {net x y} { global links; lappend links [list $net $x $y] }

proc place_mos {type finger_w l nf nets x} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $nf
    dict set params botc 0
    set geometry [generate sky130_fd_pr__${type}_01v8 $params]
    lassign [dict get $geometry bbox] bx0 by0 bx1 by1
    lassign $nets drain source gate body

    set ox [expr {$x - $bx0 + 70}]
    set oy [expr {-$by0}]
    box values $ox $oy $ox $oy
    getcell [dict get $geometry name] child 0 0 parent $ox $oy

    set gates {}
    set columns {}
    foreach contact [dict get $geometry viali] {
        set on_poly 0
        foreach poly [dict get $geometry polycont] {
            if {[overlaps $contact $poly]} { set on_poly 1 }
        }
        if {$on_poly} { lappend gates $contact } else { lappend columns $contact }
    }
    set columns [lsort -integer -index 0 $columns]

    # source and drain alternate from the left
    set index 0
    foreach column $columns {
        lassign $column cx0 cy0 cx1 cy1
        set cx [expr {$ox + ($cx0 + $cx1) / 2}]
        set cy [expr {$oy + $cy1 + 12 - 40}]
        via1 $cx $cy
        link [expr {$index % 2 ? $drain : $source}] $cx $cy
        incr index
    }

    # the generator leaves each finger's gate contact apart
    set gy0 [expr {$oy + [lindex $gates 0 1] - 6}]
    set gy1 [expr {$oy + [lindex $gates 0 3] + 6}]
    set gx0 [expr {$ox + [tcl::mathfunc::min {*}[lmap g $gates {lindex $g 0}]] - 12}]
    set gx [expr {$ox + $bx1 + 120}]
    rect metal1 $gx0 $gy0 $gx $gy1
    via1 $gx [expr {($gy0 + $gy1) / 2}]
    link $gate $gx [expr {($gy0 + $gy1) / 2}]

    set tx [expr {$ox + $bx0}]
    set ty [expr {$oy + $by0 + 100}]
    square mcon $tx $ty 17
    via1 $tx $ty
    rect metal2 [expr {$tx - 110}] [expr {$ty - 40}] $tx [expr {$ty + 40}]
    link $body [expr {$tx - 80}] $ty

    return [list [expr {$gx + 40 + 400}] [expr {$oy + $by1 + 60}]]
}

# substrate tie, the only one in a cell of PMOS alone
proc place_tap {net x} {
    set cx [expr {$x + 200}]
    set cy 100
    rect psubdiff [expr {$cx - 100}] 0 [expr {$cx + 100}] 200
    square psubdiffcont $cx $cy 17
    square locali $cx $cy 50
    square mcon $cx $cy 17
    via1 $cx $cy
    link $net $cx $cy
    return [expr {$cx + 100 + 400}]
}

# one array: C1 and C2 interleaved, a ring of dummies tied to VSSA on metal5
set risers {}
proc place_array {caps x0 y0} {
    global risers
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 30
    dict set params l 30
    set unit [dict get [generate sky130_fd_pr__cap_mim_m3_1 $params] name]

    lassign [lindex $caps 0] n1 top1 bottom1
    if {[llength $caps] > 1} {
        lassign [lindex $caps 1] n2 top2 bottom2
    } else {
        lassign [list 0 $top1 $bottom1] n2 top2 bottom2
    }
    set total [expr {$n1 + $n2}]
    set cols [expr {int(ceil(sqrt($total)))}]
    set rows [expr {int(ceil(double($total) / $cols))}]
    set spares [expr {$rows * $cols - $total}]

    # spares at the ends of the first and last core rows, next to the ring
    set spare_at {}
    for {set k 0} {$k < $spares} {incr k} {
        set r [expr {$k % 2 ? $rows : 1}]
        set c [expr {$k % 4 < 2 ? 1 + $k / 4 : $cols - $k / 4}]
        lappend spare_at "$r,$c"
    }
    set kind [dict create]
    set k 0
    for {set r 1} {$r <= $rows} {incr r} {
        for {set j 0} {$j < $cols} {incr j} {
            set c [expr {$r % 2 ? $j + 1 : $cols - $j}]
            if {"$r,$c" in $spare_at} { dict set kind $r,$c dummy; continue }
            set first [expr {int(($k + 1) * $n1 / $total) > int($k * $n1 / $total)}]
            dict set kind $r,$c [expr {$first ? 1 : 2}]
            incr k
        }
    }

    set pitch_x [expr {6372 + 400}]
    set pitch_y [expr {6080 + 800}]
    set nrows [expr {$rows + 2}]
    set ncols [expr {$cols + 2}]
    set xl $x0
    set xr [expr {$x0 + $ncols * $pitch_x - 400}]
    set ytop [expr {$y0 + $nrows * $pitch_y - 800}]

    # gap g lies above core row g, tracks alternate between the two sections
    set gaps {}
    for {set g 1} {$g < $nrows} {incr g} {
        lappend gaps [expr {$ytop - $g * $pitch_y + 400}]
    }
    set left_t [expr {$xl - 1000}]
    set left_b [expr {$xl - 600}]
    set right_b [expr {$xr + 600}]
    set right_t [expr {$xr + 1000}]
    set one [expr {$n2 == 0}]
    set g 1
    foreach yg $gaps {
        if {($g - 1) % 2 == 0 || $one} {
            rect metal4 [expr {$left_t - 100}] [expr {$yg - 100}] $xr [expr {$yg + 100}]
            rect metal3 [expr {$left_b - 100}] [expr {$yg - 100}] $xr [expr {$yg + 100}]
        } else {
            rect metal4 $xl [expr {$yg - 100}] [expr {$right_t + 100}] [expr {$yg + 100}]
            rect metal3 $xl [expr {$yg - 100}] [expr {$right_b + 100}] [expr {$yg + 100}]
        }
        incr g
    }
    set ybus [expr {$y0 - 600}]
    set ygap_top [expr {[lindex $gaps 0] + 100}]
    rect metal4 [expr {$left_t - 100}] $ygap_top [expr {$left_t + 100}] $ybus
    rect metal3 [expr {$left_b - 100}] $ygap_top [expr {$left_b + 100}] $ybus
    via3 $left_b $ybus
    lappend risers [list $top1 $left_t $ybus] [list $bottom1 $left_b $ybus]
    if {!$one} {
        rect metal4 [expr {$right_t - 100}] $ygap_top [expr {$right_t + 100}] $ybus
        rect metal3 [expr {$right_b - 100}] $ygap_top [expr {$right_b + 100}] $ybus
        via3 $right_b $ybus
        lappend risers [list $top2 $right_t $ybus] [list $bottom2 $right_b $ybus]
    }

    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            set ux [expr {$xl + 3186 + $c * $pitch_x}]
            set uy [expr {$ytop - 3040 - $r * $pitch_y}]
            box values $ux $uy $ux $uy
            getcell $unit child 0 0 parent $ux $uy
            if {[dict exists $kind $r,$c]} { set what [dict get $kind $r,$c] } else { set what dummy }
            if {$what eq "dummy"} {
                # both plates to the ring on metal5
                rect metal4 [expr {$ux + 2800}] [expr {$uy - 2961}] [expr {$ux + 3100}] [expr {$uy + 2961}]
                square metal4 [expr {$ux - 146}] $uy 500
                square metal5 [expr {$ux - 146}] $uy 500
                square via4 [expr {$ux - 146}] $uy 400
                continue
            }
            set top [expr {$what == 1 ? $top1 : $top2}]
            set bottom [expr {$what == 1 ? $bottom1 : $bottom2}]
            set above [expr {$ytop - $r * $pitch_y + 400}]
            set below [expr {$above - $pitch_y}]
            set parity_above [expr {($r - 1) % 2}]
            if {$one} {
                set top_y $above
                set bottom_y $below
            } else {
                set top_y [expr {($parity_above == 0) == ($what == 1) ? $above : $below}]
                set bottom_y $top_y
            }
            rect metal4 [expr {$ux - 1200}] [expr {$top_y > $uy ? $uy + 2900 : $uy - 2900}] \
                [expr {$ux - 1000}] $top_y
            rect metal3 [expr {$ux + 800}] [expr {$bottom_y > $uy ? $uy + 3000 : $uy - 3000}] \
                [expr {$ux + 1000}] $bottom_y
        }
    }

    # metal5 ring over the dummies, spares joined to it
    set cx0 [expr {$xl + 3186 - 146}]
    set cx1 [expr {$cx0 + ($ncols - 1) * $pitch_x}]
    set cy0 [expr {$ytop - 3040}]
    set cy1 [expr {$cy0 - ($nrows - 1) * $pitch_y}]
    rect metal5 [expr {$cx0 - 1000}] [expr {$cy0 - 1000}] [expr {$cx1 + 1000}] [expr {$cy0 + 1000}]
    rect metal5 [expr {$cx0 - 1000}] [expr {$cy1 - 1000}] [expr {$cx1 + 1000}] [expr {$cy1 + 1000}]
    rect metal5 [expr {$cx0 - 1000}] [expr {$cy1 - 1000}] [expr {$cx0 + 1000}] [expr {$cy0 + 1000}]
    rect metal5 [expr {$cx1 - 1000}] [expr {$cy1 - 1000}] [expr {$cx1 + 1000}] [expr {$cy0 + 1000}]
    foreach spot $spare_at {
        lassign [split $spot ,] r c
        set sx [expr {$cx0 + $c * $pitch_x}]
        set sy [expr {$cy0 - $r * $pitch_y}]
        set ry [expr {$r == 1 ? $cy0 : $cy1}]
        rect metal5 [expr {$sx - 1000}] $sy [expr {$sx + 1000}] $ry
    }
    rect metal4 [expr {$cx0 - 100}] [expr {$cy1 - 2900}] [expr {$cx0 + 100}] $ybus
    lappend risers [list VSSA $cx0 $ybus]
    return [list $xr $ytop]
}

proc expand {item} {
    global sizes
    if {[llength $item] == 1} {
        lassign [dict get $sizes $item] type w l nf nets
        return [list [list $type [expr {double($w) / $nf}] $l $nf $nets]]
    }
    lassign $item pattern a b
    set halves {}
    set whole {}
    foreach name [list $a $b] {
        lassign [dict get $sizes $name] type w l nf nets
        if {$nf % 2 == 0} {
            dict set halves $name [list $type [expr {double($w) / $nf}] $l [expr {$nf / 2}] $nets]
        } else {
            dict set halves $name [list $type [expr {double($w) / $nf / 2}] $l $nf $nets]
        }
        dict set whole $name [list $type [expr {double($w) / $nf}] $l $nf $nets]
    }
    switch $pattern {
        ABBA { return [list [dict get $halves $a] [dict get $halves $b] [dict get $halves $b] [dict get $halves $a]] }
        ABA { return [list [dict get $halves $a] [dict get $whole $b] [dict get $halves $a]] }
    }
    error "unknown pattern $pattern"
}

proc build_cell {cell} {
    global devices capacitors rows ports sizes links risers outdir current
    set sizes [dict create]
    foreach {owner name type w l nf nets} $devices {
        if {$owner eq $cell} { dict set sizes $name [list $type $w $l $nf $nets] }
    }
    set caps {}
    foreach {owner name units nets} $capacitors {
        if {$owner eq $cell} { lappend caps [list $units {*}$nets] }
    }
    set links {}
    set risers {}
    set current $cell
    load $cell

    # device row
    set x [place_tap VSSA 0]
    set row_top 0
    foreach item [dict get $rows $cell] {
        foreach part [expand $item] {
            lassign $part type finger_w l nf nets
            lassign [place_mos $type $finger_w $l $nf $nets $x] x top
            set row_top [expr {max($row_top, $top)}]
        }
    }

    # channel of metal3 tracks, one a net
    set nets {}
    foreach entry $links { lappend nets [lindex $entry 0] }
    foreach {owner name units pair} $capacitors {
        if {$owner eq $cell} { lappend nets {*}$pair }
    }
    lappend nets VSSA
    set nets [lsort -unique $nets]
    set base [expr {$row_top + 400}]
    set track [dict create]
    set index 0
    foreach net $nets { dict set track $net [expr {$base + $index * 240}]; incr index }
    set channel_top [expr {$base + $index * 240}]

    place_array $caps 2000 [expr {$channel_top + 1600}]

    set span [dict create]
    # device links rise in metal2 and capacitor risers drop in metal4 to their metal3 track
    foreach {entries layer half via} [list $links metal2 30 via2 $risers metal4 100 via3] {
        foreach entry $entries {
            lassign $entry net x y
            set ty [dict get $track $net]
            rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $ty
            $via $x $ty
            dict lappend span $net $x
        }
    }
    dict for {net xs} $span {
        set ty [dict get $track $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 50}] [expr {$ty - 50}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 50}] [expr {$ty + 50}]
    }

    # port labels on the tracks
    foreach net [dict get $ports $cell] {
        set ty [dict get $track $net]
        set lx [tcl::mathfunc::min {*}[dict get $span $net]]
        box values [expr {$lx - 40}] [expr {$ty - 40}] [expr {$lx + 40}] [expr {$ty + 40}]
        label $net c metal3
        port make
    }

    # write the GDS first, since save renames the cell after its path
    gds write $outdir/$cell.gds
    save $outdir/$cell
}

# cells to draw, all by default
set only [expr {[info exists env(ORRBQ_CELLS)] ? $env(ORRBQ_CELLS) : "orrbq_ssf orrbq_fvf orrbq_branch"}]
foreach cell $only { build_cell $cell }
quit -noprompt
