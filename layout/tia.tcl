# misty-lens TIA core with its cancellation pair, drawn from the sky130A device generators

# Device sizes from circuits/tia.spice (um), per finger for transistors; the patterns below set the finger counts.
# The source bias XM7 is the first finger of the cancellation tail strip, so it shares that strip's w and l.
set size {
    pair         {w 8    l 0.15}
    cascode      {w 9    l 0.15}
    tail         {w 8    l 1}
    load         {w 8    l 0.35}
    feedback     {w 0.69 l 14.5}
    sense        {w 0.69 l 2.5}
    reference    {w 0.35 l 48}
    filter       {w 10   l 10}
    error        {w 4    l 0.5}
    error_tail   {w 4    l 1}
    diode        {w 3.6  l 0.35}
    cancel       {w 4    l 1}
    degeneration {w 1.41 l 34}
    cancel_tail  {w 3.6  l 1}
    source       {w 8    l 1}
    source_res   {w 0.69 l 11}
    hold         {w 10   l 10}
    switch       {w 4    l 0.15}
}
proc size {device key} { dict get $::size $device $key }

set out build/layout
file delete -force $out/cells
file mkdir $out/cells

# Geometry helpers
proc q {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc centred {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [q [expr {$x - $hw}]]um [q [expr {$y - $hh}]]um [q [expr {$x + $hw}]]um [q [expr {$y + $hh}]]um
}
proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.32; sky130::via3_draw }

# Mirror of the half being drawn: +1 above the axis, -1 below, where the partner nets swap
set side 1
set partners {INP INN DRAINN DRAINP OUTN OUTP FBN FBP SOURCEP SOURCEN PSOURCEP PSOURCEN CANP CANN}
proc net {name} {
    if {$::side > 0} { return $name }
    set index [lsearch $::partners $name]
    if {$index < 0} { return $name }
    return [lindex $::partners [expr {$index ^ 1}]]
}

# Straps (m2), trunks (m3) and bars (m4), joined at the end
set straps {}
set trunks {}
set bars {}
proc strap {name y x1 x2 {reach both}} {
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    lappend ::straps [list $name $y [expr {min($x1,$x2)}] [expr {max($x1,$x2)}] $reach]
}
proc trunk {name x y1 y2} { lappend ::trunks [list [net $name] $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] }
proc bar {name y x1 x2} { lappend ::bars [list [net $name] $y [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] }

# Draw a generator cell and read back its contacts (internal unit 5 nm)
set generated {}
proc generate {cell kind parameters} {
    if {[dict exists $::generated $cell]} { return [dict get $::generated $cell] }
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    set here [pwd]
    cd $::out/cells
    save $cell
    cd $here
    set found {}
    set layer ""
    set file [open $::out/cells/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}] \
                [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
        }
    }
    close $file
    dict set ::generated $cell $found
    return $found
}
proc layer {found name} { expr {[dict exists $found $name] ? [dict get $found $name] : {}} }
proc place {cell x y {orientation 0}} {
    load tia
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell $orientation child 0 0
}

# One diffusion strip: a net for every finger's gate and for every contact column, straps above and below
proc strip {cell kind w l gates columns x y {span {}} {column_order {}} {gate_order {}}} {
    set nf [llength $gates]
    set parameters [list w $w l $l nf $nf m 1 guard 0]
    if {$l >= 0.26 || $nf == 1} { lappend parameters topc 1 botc 0 }
    set found [generate $cell $kind $parameters]
    set orientation [expr {$::side > 0 ? 0 : "v"}]
    place $cell $x $y $orientation
    set s $::side
    set contacts [lsort -real -index 0 [concat [layer $found ndiffc] [layer $found pdiffc]]]
    if {[llength $contacts] != $nf + 1} { error "$cell: [llength $contacts] contact columns for $nf fingers" }
    set left [expr {$x + [lindex $contacts 0 0] - 0.3}]
    set right [expr {$x + [lindex $contacts end 0] + 0.3}]
    if {$span ne {}} { lassign $span left right }
    set top [expr {$w / 2.0}]

    # source and drain columns
    set order $column_order
    foreach name $columns { if {[lsearch $order $name] < 0} { lappend order $name } }
    set slot 0
    foreach name $order {
        if {[lsearch $columns $name] < 0} { incr slot; continue }
        set local [expr {$top - 0.4 - 0.62 * $slot}]
        if {$local < -$top + 0.3} { error "$cell: no room for the strap of $name" }
        set ys [expr {$y + $s * $local}]
        foreach contact $contacts column $columns {
            if {$column eq $name} { via1 [expr {$x + [lindex $contact 0]}] $ys }
        }
        strap [net $name] $ys $left $right
        foreach a [lrange $contacts 0 end-1] b [lrange $contacts 1 end] na [lrange $columns 0 end-1] nb [lrange $columns 1 end] {
            if {$na eq $name && $nb eq $name && [lindex $b 0] - [lindex $a 0] < 0.6} {
                rect m1 [expr {$x + [lindex $a 0]}] [expr {$ys - 0.13}] [expr {$x + [lindex $b 0]}] [expr {$ys + 0.13}]
            }
        }
        incr slot
    }

    # gates, from the poly contacts of each finger
    set gatestraps {}
    set order $gate_order
    foreach name $gates { if {[lsearch $order $name] < 0} { lappend order $name } }
    foreach pad [dict get $found polycont] {
        lassign $pad px py
        set finger [expr {int(floor(($px - [lindex $contacts 0 0]) / ([lindex $contacts end 0] - [lindex $contacts 0 0]) * $nf))}]
        set name [lindex $gates $finger]
        set slot [lsearch $order $name]
        set direction [expr {$py > 0 ? 1 : -1}]
        set local [expr {$direction * ($top + 0.85 + 0.62 * $slot)}]
        rect m1 [expr {$x + $px - 0.13}] [expr {$y + $s * $py}] [expr {$x + $px + 0.13}] [expr {$y + $s * $local}]
        via1 [expr {$x + $px}] [expr {$y + $s * $local}]
        dict set gatestraps "$name $direction" [expr {$y + $s * $local}]
    }
    dict for {key ys} $gatestraps { strap [net [lindex $key 0]] $ys $left $right }
    return [list $left $right]
}

# A stack of poly resistor stripes along x, at the generator's own pitch
proc resistors {cell kind w l ends x y} {
    set pitch [expr {$w + 0.48}]
    set count [llength $ends]
    set name ${cell}_[string map {. p} $l]
    set found [generate $name $kind [list w $w l $l nx 1 guard 0]]
    set heads {}
    set index -1
    foreach end $ends {
        incr index
        set yc [expr {$y + ($index - ($count - 1) / 2.0) * $pitch}]
        place $name $x $yc 270
        # turned by 270 degrees, a head at (hx, hy) lands at (x - hy, yc + hx), the upper head at the left end
        foreach head [dict get $found xpolycontact] {
            lassign $head hx hy
            set gx [expr {$x - $hy}]
            set gy [expr {$yc + $hx}]
            via1 $gx $gy
            lappend heads $gx
            if {$hy > 0} {
                strap [net [lindex $end 0]] $gy [expr {$gx - 0.3}] [expr {$gx + 0.2}] left
            } else {
                strap [net [lindex $end 1]] $gy [expr {$gx - 0.2}] [expr {$gx + 0.3}] right
            }
        }
    }
    set heads [lsort -real $heads]
    return [list [lindex $heads 0] [lindex $heads end]]
}

# Substrate and well taps along x, with an m2 strap over them
proc tap {name x1 x2 y {type p}} {
    if {$type eq "p"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.01}] [expr {$y - 0.145}] [expr {$x2 + 0.01}] [expr {$y + 0.145}]
    for {set xv [expr {$x1 + 0.4}]} {$xv < $x2 - 0.3} {set xv [expr {$xv + 1.5}]} { via1 $xv $y }
    strap [net $name] $y $x1 $x2
}
proc tap_column {x y1 y2 {type p}} {
    if {$type eq "p"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    rect $diffusion [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.05}] [expr {$x + 0.085}] [expr {$y2 - 0.05}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.01}] [expr {$x + 0.145}] [expr {$y2 + 0.01}]
}

load tia -silent

# Join straps to trunks and trunks to bars where their nets agree
proc join_nets {} {
    foreach trunk $::trunks {
        lassign $trunk name x y1 y2
        set ys {}
        foreach strap $::straps {
            lassign $strap strapname ys0 x1 x2 reach
            if {$strapname ne $name || $ys0 < $y1 - 0.01 || $ys0 > $y2 + 0.01} continue
            if {$x >= $x1 && $x <= $x2} {
            } elseif {$reach eq "left" && $x < $x1 && $x > $x1 - 6} {
                rect m2 [expr {$x - 0.2}] [expr {$ys0 - 0.18}] $x1 [expr {$ys0 + 0.18}]
            } elseif {$reach eq "right" && $x > $x2 && $x < $x2 + 6} {
                rect m2 $x2 [expr {$ys0 - 0.18}] [expr {$x + 0.2}] [expr {$ys0 + 0.18}]
            } else continue
            via2 $x $ys0
            lappend ys $ys0
        }
        foreach bar $::bars {
            lassign $bar barname yb x1 x2
            if {$barname eq $name && $x >= $x1 - 0.01 && $x <= $x2 + 0.01 && $yb >= $y1 - 0.01 && $yb <= $y2 + 0.01} {
                via3 $x $yb
                lappend ys $yb
            }
        }
        if {[llength $ys] < 2} { error "trunk $name at $x joins [llength $ys] point(s)" }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
    foreach bar $::bars {
        lassign $bar name yb x1 x2
        rect m4 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
    }
}
proc pin {name x y layer {make 1}} {
    centred $x $y 0.3 0.3
    label $name c $layer
    if {$make} { port make }
}

# Floorplan: the detector edge is x = 0, the limiter edge x = $east, the axis y = 0
set amp 70.0
set tail_x 82.2
set sense_x 96.0
set east 104.0
set feedback_x 12.0
set degeneration_x 43.1
set cancel_x 27.0
set tail_strip_x 60.5
set tail_strip_y 8.6
set vdd_y 39.3
set vss_y 40.3

proc half {} {
    global amp tail_x sense_x east feedback_x degeneration_x cancel_x vdd_y vss_y side
    set s $side
    set u [expr {$side > 0 ? "u" : "l"}]

    # input pair, A BB AA B, with a dummy strip at each end; the lower row is the mirror with the pair swapped
    set span [list [expr {$amp - 3.3}] [expr {$amp + 3.3}]]
    set y [expr {$s * 6.8}]
    strip tia_pair sky130_fd_pr__nfet_01v8_lvt [size pair w] [size pair l] {INP INN INN INP INP INN} \
        {DRAINN TAIL DRAINP TAIL DRAINN TAIL DRAINP} $amp $y $span {DRAINN DRAINP TAIL VSS} {INP INN VSS}
    foreach dx {-2.35 2.35} {
        strip tia_pair_dummy sky130_fd_pr__nfet_01v8_lvt [size pair w] [size pair l] {VSS} {VSS VSS} \
            [expr {$amp + $dx}] $y $span {DRAINN DRAINP TAIL VSS} {INP INN VSS}
    }
    tap VSS [expr {$amp - 3.6}] [expr {$amp + 3.6}] [expr {$s * 13.7}]

    # cascodes, A B between dummies, B A in the lower row
    set span [list [expr {$amp - 4.2}] [expr {$amp + 4.2}]]
    set y [expr {$s * 20.0}]
    set w [size cascode w]
    set l [size cascode l]
    foreach {cell gates columns dx} {
        tia_cascode_dummy {VSS} {VSS VSS} -2.1
        tia_cascode_a {VDD} {OUTN DRAINN} -0.7
        tia_cascode_b {VDD} {DRAINP OUTP} 0.7
        tia_cascode_dummy {VSS} {VSS VSS} 2.1
    } {
        strip $cell sky130_fd_pr__nfet_01v8_lvt $w $l $gates $columns [expr {$amp + $dx}] $y $span {OUTN OUTP DRAINN DRAINP VSS} {VDD VSS}
    }
    tap VSS [expr {$amp - 4.2}] [expr {$amp + 4.2}] [expr {$s * 26.8}]

    # PMOS loads, ABBA ABBA ABBA in pairs of fingers between dummies
    rect nwell [expr {$amp - 9.5}] [expr {$s * 27.4}] [expr {$amp + 9.5}] [expr {$s * 38.8}]
    strip tia_load sky130_fd_pr__pfet_01v8_lvt [size load w] [size load l] \
        [concat VDD [lrepeat 24 CMI] VDD] \
        [concat VDD [lrepeat 3 VDD OUTN VDD OUTP VDD OUTP VDD OUTN] VDD VDD] \
        $amp [expr {$s * 32.0}] {} {OUTN OUTP VDD} {CMI VDD}
    tap VDD [expr {$amp - 9.0}] [expr {$amp + 9.0}] [expr {$s * 38.3}] n

    # tail, four strips of eleven fingers
    foreach y {6.2 17.6} {
        strip tia_tail sky130_fd_pr__nfet_01v8 [size tail w] [size tail l] [lrepeat 11 NBIAS] \
            {VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL} $tail_x [expr {$s * $y}] {} {TAIL VSS}
    }
    foreach y {1.2 12.2 23.4} { tap VSS [expr {$tail_x - 7.2}] [expr {$tail_x + 7.2}] [expr {$s * $y}] }

    # cancellation pair and its input source
    strip tia_cancel sky130_fd_pr__nfet_01v8_lvt [size cancel w] [size cancel l] {CANP CANP} \
        {SOURCEP INP SOURCEP} $cancel_x [expr {$s * 9.0}] [list 23.8 30.0] {INP SOURCEP}
    tap VSS 25.5 28.5 [expr {$s * 6.2}]
    rect nwell 22.4 [expr {$s * 12.9}] 32.0 [expr {$s * 22.7}]
    tap VDD 23.6 31.6 [expr {$s * 13.4}] n
    strip tia_source sky130_fd_pr__pfet_01v8_lvt [size source w] [size source l] [lrepeat 6 PGATE] \
        {PSOURCEP INP PSOURCEP INP PSOURCEP INP PSOURCEP} $cancel_x [expr {$s * 18.2}] [list 22.6 32.8] {INP PSOURCEP}
    resistors tia_source_res sky130_fd_pr__res_high_po_0p69 [size source_res w] [size source_res l] \
        {{PSOURCEP VDD}} 40.2 [expr {$s * 17.0}]

    # trunks of this half
    trunk INP 2.0 [expr {$s * 0.5}] [expr {$s * 5.0}]
    trunk FBN 22.0 [expr {$s * 0.5}] [expr {$s * 22.8}]
    trunk SOURCEP 24.4 [expr {$s * 0.9}] [expr {$s * 10.0}]
    trunk CANP 25.0 [expr {$s * 11.5}] [expr {$s * 12.6}]
    trunk INP 29.2 [expr {$s * 5.0}] [expr {$s * 22.0}]
    trunk VDD 31.2 [expr {$s * 13.4}] [expr {$s * $vdd_y}]
    trunk PSOURCEP 32.4 [expr {$s * 16.9}] [expr {$s * 21.3}]
    trunk VDD 47.6 [expr {$s * 16.9}] [expr {$s * $vdd_y}]
    trunk PGATE 30.4 [expr {$s * 22.8}] [expr {$s * 23.6}]
    trunk OUTN 92.6 [expr {$s * 0.5}] [expr {$s * 29.5}]

    # bars of this half
    bar INP [expr {$s * 5.0}] 0 [expr {$amp + 1.8}]
    bar CANP [expr {$s * 12.6}] 0 25.0
    bar FBN [expr {$s * 22.8}] 22.0 $east
    bar PGATE [expr {$s * 23.6}] 30.4 58.2
    bar VSS [expr {$s * 24.6}] [expr {$amp - 2.6}] 91.8
    bar OUTN [expr {$s * 29.5}] [expr {$amp - 3.4}] $east
    bar VDD [expr {$s * $vdd_y}] 0 $east
    bar VSS [expr {$s * $vss_y}] 0 $east
}

load tia -silent
foreach side {1 -1} { half }
set side 1

# amplifier trunks across both halves
foreach {name dx y} {VSS -2.4 40.3  INP -1.6 13  DRAINN -0.8 25  TAIL 0 13  DRAINP 0.8 25  INN 1.6 13
                     VDD 2.4 39.3  OUTN -3.2 37  OUTP 3.2 37  CMI 4.0 37  VSS -4.0 40.3} {
    trunk $name [expr {$amp + $dx}] -$y $y
}
trunk TAIL $tail_x -22 22
trunk NBIAS [expr {$tail_x + 1.6}] -34 22.5
trunk VSS [expr {$tail_x - 1.6}] -24.6 24.6
trunk VSS [expr {$tail_x + 3.2}] -24.6 24.6

# input pair guard ring
tap_column [expr {$amp - 3.6}] -13.7 13.7
tap_column [expr {$amp + 3.6}] -13.7 13.7

# feedback and degeneration resistors on the axis, each pair between dummies
resistors tia_feedback sky130_fd_pr__res_high_po_0p69 [size feedback w] [size feedback l] \
    {{VSS VSS} {INN FBP} {INP FBN} {VSS VSS}} $feedback_x 0
resistors tia_degeneration sky130_fd_pr__res_high_po_1p41 [size degeneration w] [size degeneration l] \
    {{VSS VSS} {SOURCEN CANTAIL} {SOURCEP CANTAIL} {VSS VSS}} $degeneration_x 0
trunk VSS 1.0 -1.8 1.8
trunk VSS 23.2 -2.9 2.9
trunk CANTAIL 62.0 -1.0 8.8
trunk VSS 62.8 -2.9 9.4

# cancellation tail and the source reference's sink
# This strip sits above the axis because the degeneration reaches almost to the input pair's guard ring. It is
# kept clear of the INP bar.
strip tia_cancel_tail sky130_fd_pr__nfet_01v8 [size cancel_tail w] [size cancel_tail l] {NBIAS NBIAS NBIAS} \
    {PGATE VSS CANTAIL VSS} $tail_strip_x $tail_strip_y [list 56.4 63.2] {PGATE VSS CANTAIL}
tap VSS [expr {$tail_strip_x - 2.2}] [expr {$tail_strip_x + 2.7}] [expr {$tail_strip_y - 2.6}]
trunk PGATE 58.2 -23.6 23.6
trunk NBIAS 56.6 -34 11.3

# output sense resistors
resistors tia_sense sky130_fd_pr__res_high_po_0p69 [size sense w] [size sense l] \
    {{VSS VSS} {OUTP SENSE} {OUTN SENSE} {VSS VSS}} $sense_x 0
trunk VSS 91.6 -24.6 24.6
trunk SENSE 99.4 -42.5 0.6
trunk VSS 100.2 -40.3 40.3

bar VSS 0 0 [expr {$amp - 2.4}]
bar TAIL 0 $amp $tail_x
bar CMI 34.0 [expr {$amp - 3.6}] $east
bar NBIAS -34.0 56.6 $east

# reference string for the common-mode level, ten units in series between dummies, fed from the power-down switch
set ends {{VSS VSS} {STRING TAP1} {TAP2 TAP1} {TAP2 REF} {TAP3 REF} {TAP3 TAP4} {TAP5 TAP4} {TAP5 TAP6} {TAP7 TAP6}
          {TAP7 TAP8} {VSS TAP8} {VSS VSS}}
lassign [resistors tia_reference sky130_fd_pr__res_high_po_0p35 [size reference w] [size reference l] $ends 30.0 -46.0] west_head east_head
set pitch [expr {[size reference w] + 0.48}]
proc stripe {index} { expr {-46.0 + ($index - 5.5) * $::pitch} }
foreach {name first} {TAP1 1 REF 3 TAP4 5 TAP6 7 TAP8 9} {
    trunk $name [expr {$east_head + 1.2}] [stripe $first] [stripe [expr {$first + 1}]]
}
foreach {name first} {TAP2 2 TAP3 4 TAP5 6 TAP7 8} {
    trunk $name [expr {$west_head - 1.2}] [stripe $first] [stripe [expr {$first + 1}]]
}
trunk STRING [expr {$west_head - 2.0}] [stripe 1] -54.4
trunk VSS [expr {$west_head - 2.8}] -$vss_y [stripe 0]
trunk VSS [expr {$east_head + 2.0}] -$vss_y [stripe 0]
set ref_y [expr {([stripe 3] + [stripe 4]) / 2.0}]

# power-down switch below the string's west end, STRING to VDD in a well tied to VDD. Its two fingers take their gate
# contacts on opposite sides, so the PD trunk joins both gate straps.
set span {1.0 7.0}
rect nwell 0.6 -60.8 7.6 -53.2
tap VDD 1.2 7.0 -60.0 n
strip tia_switch sky130_fd_pr__pfet_01v8 [size switch w] [size switch l] {PD PD} {VDD STRING VDD} 4.6 -56.0 $span \
    {STRING VDD} {PD}
trunk VDD 1.4 -$vdd_y -60.0
trunk PD 6.2 -53.15 -58.85
bar PD -56.0 0 6.2

# common-mode error amplifier
set cm_x 63.5
set span {60.0 67.5}
strip tia_error sky130_fd_pr__nfet_01v8_lvt [size error w] [size error l] {SENSE REF} \
    {DSENSE CMT CMO} $cm_x -46.0 $span {DSENSE CMT CMO} {SENSE REF}
tap VSS 60.5 66.5 -49.0
strip tia_error_tail sky130_fd_pr__nfet_01v8 [size error_tail w] [size error_tail l] {NBIAS NBIAS} \
    {VSS CMT VSS} $cm_x -53.0 $span {CMT VSS}
rect nwell 60.0 -62.6 67.4 -57.4
tap VDD 61.0 66.9 -62.2 n
strip tia_diode sky130_fd_pr__pfet_01v8_lvt [size diode w] [size diode l] {DSENSE CMO} \
    {DSENSE VDD CMO} $cm_x -59.6 $span {DSENSE VDD CMO}
foreach {name x y1 y2} {DSENSE 60.4 -60 -44  CMT 61.2 -52 -44.5  CMO 62.0 -61 -41.3  SENSE 62.8 -43.5 -42.3
                        REF 63.6 -47.7 -42.5  VSS 64.4 -52.5 -40.3  NBIAS 65.2 -50.5 -34  VDD 66.8 -62.5 -39.3} {
    trunk $name $x $y1 $y2
}

# filter capacitor, REF over VSS
generate tia_filter_cap sky130_fd_pr__cap_mim_m3_1 [list w [size filter w] l [size filter l]]
place tia_filter_cap 76.5 -49.0
rect m3 81.6 -44.0 82.2 -40.1
via3 81.9 -40.3

bar REF $ref_y [expr {$east_head + 1.2}] 72.0
bar SENSE -42.3 62.8 99.4
bar CMO -41.3 62.0 $east

# source reference above the upper input source: hold capacitor, resistor and PMOS, PGATE over VDD
# The capacitor is turned so that its bottom-plate contacts face west, away from the PGATE bar.
set source_reference_y 31.2
generate tia_hold_cap sky130_fd_pr__cap_mim_m3_1 [list w [size hold w] l [size hold l]]
place tia_hold_cap 8.5 [expr {$source_reference_y + 0.3}] 180
rect m3 8.2 [expr {$source_reference_y + 5.3}] 8.8 [expr {$vdd_y + 0.2}]
via3 8.5 $vdd_y
resistors tia_reference_res sky130_fd_pr__res_high_po_0p69 [size source_res w] [size source_res l] {{VDD PSOURCE}} \
    25.0 $source_reference_y
rect nwell 33.3 [expr {$source_reference_y - 5.4}] 42.7 [expr {$source_reference_y + 4.4}]
tap VDD 34.1 41.7 [expr {$source_reference_y - 4.8}] n
strip tia_source_reference sky130_fd_pr__pfet_01v8_lvt [size source w] [size source l] [lrepeat 6 PGATE] \
    {PSOURCE PGATE PSOURCE PGATE PSOURCE PGATE PSOURCE} 38.0 $source_reference_y {} {PGATE PSOURCE}
trunk VDD 16.6 $source_reference_y $vdd_y
trunk PSOURCE 34.6 $source_reference_y [expr {$source_reference_y + 3.0}]
trunk VDD 36.0 [expr {$source_reference_y - 4.8}] $vdd_y
trunk PGATE 40.0 23.6 [expr {$source_reference_y + 4.9}]
bar PGATE [expr {$source_reference_y + 0.3}] 13.0 40.0

join_nets

# ports on the cell edges, and the nets that the offset bench probes
set edge 0.15
foreach {name y} {INP 5.0 INN -5.0 CANP 12.6 CANN -12.6 VSS 0 VDD 39.3 PD -56.0} { pin $name $edge $y metal4 }
foreach {name y} {OUTN 29.5 OUTP -29.5 FBN 22.8 FBP -22.8 CMI 34.0 NBIAS -34.0 CMO -41.3} {
    pin $name [expr {$east - $edge}] $y metal4
}
pin SOURCEP 24.4 5.0 metal3 0
pin SOURCEN 24.4 -5.0 metal3 0
pin CANTAIL 62.0 0.5 metal3 0

load tia
cd $out
save tia
gds write tia.gds
quit -noprompt
