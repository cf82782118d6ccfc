# ==============================================================================
# core.tcl : Magic layout of the ring, DAC and starving mirror
# ==============================================================================

# ------------------------------------------------------------------------------
# Netlist sizes
# ------------------------------------------------------------------------------

# Every W, L and unit count is read from the netlisted leaves, so that the
# drawing follows the schematic.  Only the finger split is chosen here.
proc read_leaf {cell} {
    global leaf
    set fd [open build/cells/$cell.spice]
    set text [string map {"\n+" " "} [read $fd]]
    close $fd
    foreach line [split $text "\n"] {
        if {![string match X* $line]} {continue}
        set words [regexp -all -inline {\S+} $line]
        set name [string range [lindex $words 0] 1 end]
        set pins {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                lappend pins $word
            }
        }
        set leaf($cell,$name) [list [lrange $pins 0 end-1] [lindex $pins end] $params]
    }
}

proc size {cell name key} {
    global leaf
    if {![info exists leaf($cell,$name)]} {error "$name is not in build/cells/$cell.spice"}
    return [dict get [lindex $leaf($cell,$name) 2] [string tolower $key]]
}

# devices of a cell whose pins (in netlist order) match a glob pattern each
proc devices_with {cell pattern} {
    global leaf
    set found {}
    foreach key [lsort -dictionary [array names leaf $cell,*]] {
        set pins [lindex $leaf($key) 0]
        set match 1
        foreach pin $pins want $pattern {
            if {$want ne "" && ![string match $want $pin]} {set match 0}
        }
        if {$match} {lappend found [lindex [split $key ,] 1]}
    }
    return $found
}

read_leaf ring
read_leaf dac

# ------------------------------------------------------------------------------
# Ring sizes (um)
# ------------------------------------------------------------------------------

# Main inverters and latches.  An inverter column shares its fingers between
# PMOS and NMOS.
set main_wp       [size ring M20 W]
set main_wn       [size ring M22 W]
set main_nf        4
set latch_wp      [size ring M40 W]
set latch_wn      [size ring M41 W]
set latch_nf       2

# Reset devices
set reset_p1_w    [size ring M50 W]
set reset_n2_w    [size ring M51 W]
set reset_n1_w    [size ring M52 W]
set reset_p2_w    [size ring M53 W]
set reset_n1p_w   [size ring M54 W]

# Starved supply: sources, their enable switches, stage 1's rail switches and
# the keep-alive.  Big devices are drawn as fingers of one height.
set finger        25.0
set source_w      [size ring M10 W]
set source_l      [size ring M10 L]
set switch_w      [size ring M11 W]
set rail_a_w      [size ring M5 W]
set rail_b_w      [size ring M6 W]
set rail_b_nf     10
set keep_w        [size ring M12 W]
set keep_l        [size ring M12 L]
set keep_p_w      [size ring M13 W]
set keep_n_w      [size ring M17 W]
set precharge_w   [size ring M55 W]
set dummy_w       [size ring M60 W]
set dummy_l       [size ring M60 L]
set dummy_nf      [size ring M60 nf]
set kick_mim      [lindex [devices_with ring {vr enl}] 0]
set kick_w        [size ring $kick_mim W]
set kick_l        [size ring $kick_mim L]

# Enable buffer: enbl_i from ring_en_b, enbl from enbl_i, enl from enbl
set enbl_in_wp    [size ring M1 W]
set enbl_in_wn    [size ring M2 W]
set enbl_in_nf     4
set enbl_wp       [size ring M7 W]
set enbl_wn       [size ring M8 W]
set enbl_nf        4
set enl_wp        [size ring M9 W]
set enl_wn        [size ring M18 W]
set enl_nf         2

# ------------------------------------------------------------------------------
# DAC sizes (um)
# ------------------------------------------------------------------------------

set unit          [lindex [devices_with dac {base ibias vss vss}] 0]
set unit_w        [size dac $unit W]
set unit_l        [size dac $unit L]
set base_units    [llength [devices_with dac {base ibias vss vss}]]
set bit_units     {}
foreach bit {0 1 2 3 4} {lappend bit_units [llength [devices_with dac [list bit$bit ibias vss vss]]]}
set bit_switch_w  {}
foreach bit {0 1 2 3 4} {
    lappend bit_switch_w [size dac [lindex [devices_with dac [list pbias c$bit bit$bit vss]] 0] W]
}
set base_switch_w [size dac [lindex [devices_with dac {pbias en base vss}] 0] W]
set diode         [lindex [devices_with dac {ibias ibias nfoot vss}] 0]
set diode_w       [size dac $diode W]
set diode_l       [size dac $diode L]
set foot_w        [size dac [lindex [devices_with dac {nfoot en vss vss}] 0] W]
set clamp_w       [size dac [lindex [devices_with dac {ibias en_b vss vss}] 0] W]
set mirror        [lindex [devices_with dac {pbias pbias pdeg vdd}] 0]
set mirror_w      [size dac $mirror W]
set mirror_l      [size dac $mirror L]
set pullup_w      [size dac [lindex [devices_with dac {pbias en vdd vdd}] 0] W]
set degen         [lindex [devices_with dac {pdeg vss vdd vdd}] 0]
set degen_w       [size dac $degen W]
set degen_l       [size dac $degen L]
set degen_nf      [size dac $degen nf]
set mims          [devices_with dac {vdd pbias}]
set mim_w         [size dac [lindex $mims 0] W]
set mim_l         [size dac [lindex $mims 0] L]
set mim_count     [llength $mims]

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------

set grid       0.005
set sd         0.29     ;# source and drain strip, one contact wide
set gap        0.65     ;# PMOS to NMOS in an inverter column, holds the gate bar
set track      0.9      ;# ring node tracks, metal3
set column_gap 0.8      ;# diffusion to diffusion between inverter columns
set source_m1  2.0      ;# metal1 over a ring source strip, from its comb

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [on_grid $x1]; set y1 [on_grid $y1]; set x2 [on_grid $x2]; set y2 [on_grid $y2]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# centred rectangle
proc crect {layer x y w h} {
    rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width/2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
    } else {
        rect $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}]
    }
}

# Vias with the metal around them.  The longer metal1 and metal2 overlap runs
# along x (h) or y (v).
proc via1 {x y {dir h}} {
    crect via1 $x $y 0.26 0.26
    if {$dir eq "h"} {
        crect metal1 $x $y 0.32 0.26
        crect metal2 $x $y 0.32 0.26
    } else {
        crect metal1 $x $y 0.26 0.32
        crect metal2 $x $y 0.26 0.32
    }
}

proc via2 {x y {dir h}} {
    crect via2 $x $y 0.28 0.28
    if {$dir eq "h"} {crect metal2 $x $y 0.37 0.28} else {crect metal2 $x $y 0.28 0.37}
    crect metal3 $x $y 0.33 0.33
}

proc via3 {x y} {
    crect via3 $x $y 0.32 0.32
    crect metal3 $x $y 0.5 0.5
    crect metal4 $x $y 0.5 0.5
}

# via1 and via2 stacked, metal1 to metal3
proc via12 {x y {dir h}} {
    via1 $x $y $dir
    via2 $x $y $dir
}

# metal1 to metal2 over a long overlap: a row of vias
proc via1_row {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1 - 0.32) / 0.43) + 1)}]
    set span [expr {($n - 1) * 0.43}]
    set x [expr {($x1 + $x2 - $span) / 2}]
    for {set i 0} {$i < $n} {incr i} {via1 [expr {$x + $i*0.43}] $y}
}

proc via2_row {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1 - 0.37) / 0.48) + 1)}]
    set span [expr {($n - 1) * 0.48}]
    set x [expr {($x1 + $x2 - $span) / 2}]
    for {set i 0} {$i < $n} {incr i} {via2 [expr {$x + $i*0.48}] $y}
}

proc via3_row {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1 - 0.45) / 0.52) + 1)}]
    set span [expr {($n - 1) * 0.52}]
    set x [expr {($x1 + $x2 - $span) / 2}]
    for {set i 0} {$i < $n} {incr i} {via3 [expr {$x + $i*0.52}] $y}
}

proc label_port {name layer x y} {
    # paint under the label, so that a port of a parent cell sits on its own
    # metal over the child's
    set half [expr {$layer eq "metal3" ? 0.15 : 0.07}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

proc layers {type} {
    switch $type {
        n    {return {ndiff nmos ndiffc}}
        nlvt {return {ndiff nmoslvt ndiffc}}
        p    {return {pdiff pmos pdiffc}}
    }
}

proc device_width {nf l} {
    global sd
    return [expr {$nf * $l + ($nf + 1) * $sd}]
}

# One contacted source or drain strip: contact, local interconnect, and
# metal1 from m1 to m2 (the whole strip unless given).
proc strip {type x y1 y2 {m1 {}} {m2 {}}} {
    lassign [layers $type] diff gate contact
    if {$m1 eq ""} {set m1 $y1; set m2 $y2}
    rect $contact [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]
    rect locali   [expr {$x-0.085}] [expr {$y1-0.02}] [expr {$x+0.085}] [expr {$y2+0.02}]
    rect viali    [expr {$x-0.085}] [expr {max($y1,$m1)+0.06}] [expr {$x+0.085}] [expr {min($y2,$m2)-0.06}]
    rect metal1   [expr {$x-0.115}] [expr {max($y1,$m1)}] [expr {$x+0.115}] [expr {min($y2,$m2)}]
}

# Gate contacts on a horizontal poly bar whose lower edge is at y, one contact
# a finger, joined by local interconnect and, unless m1 is 0, metal1.
proc gate_bar {xs y {m1 1}} {
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    rect poly [expr {$x1-0.165}] $y [expr {$x2+0.165}] [expr {$y+0.33}]
    foreach x $xs {
        rect polycont [expr {$x-0.085}] [expr {$y+0.08}] [expr {$x+0.085}] [expr {$y+0.25}]
        if {$m1} {rect viali [expr {$x-0.085}] [expr {$y+0.08}] [expr {$x+0.085}] [expr {$y+0.25}]}
    }
    rect locali [expr {$x1-0.175}] [expr {$y+0.08}] [expr {$x2+0.175}] [expr {$y+0.25}]
    if {$m1} {
        set left  [expr {min($x1-0.145, ($x1+$x2)/2-0.21)}]
        set right [expr {max($x2+0.145, ($x1+$x2)/2+0.21)}]
        rect metal1 $left [expr {$y+0.05}] $right [expr {$y+0.28}]
        return [list $left [expr {$y+0.05}] $right [expr {$y+0.28}]]
    }
    return [list [expr {$x1-0.175}] [expr {$y+0.08}] [expr {$x2+0.175}] [expr {$y+0.25}]]
}

# A multi-finger transistor with its diffusion's lower left corner at (x, y).
# The even strips (A, both outer ones) are joined by a metal1 comb on the side
# away from the gate bar; the odd strips (B) get a via1 at each height in bys
# and a metal2 bar there.  gate is top or bottom.  Returns a dict of shapes.
proc mos {type x y w l nf gate {bys {}} {comb 0.4}} {
    global sd
    lassign [layers $type] diff device contact
    set pitch [expr {$l + $sd}]
    set width [device_width $nf $l]
    rect $diff $x $y [expr {$x+$width}] [expr {$y+$w}]
    set gates {}
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $sd/2 + $i*$pitch}]
        lappend strips $cx
        strip $type $cx $y [expr {$y+$w}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + $sd + $j*$pitch}]
        lappend gates [expr {$gx + $l/2}]
        rect $device $gx $y [expr {$gx+$l}] [expr {$y+$w}]
        if {$gate eq "top"} {
            rect poly $gx [expr {$y-0.13}] [expr {$gx+$l}] $y
            rect poly $gx [expr {$y+$w}] [expr {$gx+$l}] [expr {$y+$w+0.16}]
        } else {
            rect poly $gx [expr {$y+$w}] [expr {$gx+$l}] [expr {$y+$w+0.13}]
            rect poly $gx [expr {$y-0.16}] [expr {$gx+$l}] $y
        }
    }
    # long gates get a contact every 0.44 um along the bar
    set contacts {}
    foreach g $gates {
        if {$l > 0.6} {
            set n [expr {int(($l - 0.17) / 0.44) + 1}]
            set span [expr {($n-1)*0.44}]
            for {set k 0} {$k < $n} {incr k} {lappend contacts [expr {$g - $span/2 + $k*0.44}]}
        } else {
            lappend contacts $g
        }
    }
    if {$gate eq "top"} {
        set gbar [gate_bar $contacts [expr {$y+$w+0.16}]]
    } else {
        set gbar [gate_bar $contacts [expr {$y-0.49}]]
    }
    # A comb
    set a1 [lindex $strips 0]
    set a2 [lindex $strips [expr {2*($nf/2)}]]
    if {$gate eq "top"} {
        set cy2 [expr {$y-0.3}]
        set cy1 [expr {$cy2-$comb}]
        for {set i 0} {$i <= $nf} {incr i 2} {
            set cx [lindex $strips $i]
            rect metal1 [expr {$cx-0.115}] $cy1 [expr {$cx+0.115}] $y
        }
    } else {
        set cy1 [expr {$y+$w+0.3}]
        set cy2 [expr {$cy1+$comb}]
        for {set i 0} {$i <= $nf} {incr i 2} {
            set cx [lindex $strips $i]
            rect metal1 [expr {$cx-0.115}] [expr {$y+$w}] [expr {$cx+0.115}] $cy2
        }
    }
    rect metal1 [expr {$a1-0.115}] $cy1 [expr {$a2+0.115}] $cy2
    # B bars
    set bbars {}
    set odd {}
    for {set i 1} {$i <= $nf} {incr i 2} {lappend odd [lindex $strips $i]}
    foreach by $bys {
        foreach cx $odd {via1 $cx $by v}
        rect metal2 [expr {[lindex $odd 0]-0.13}] [expr {$by-0.13}] [expr {[lindex $odd end]+0.13}] [expr {$by+0.13}]
        lappend bbars [list [expr {[lindex $odd 0]-0.13}] [expr {$by-0.13}] [expr {[lindex $odd end]+0.13}] [expr {$by+0.13}]]
    }
    return [dict create x1 $x y1 $y x2 [expr {$x+$width}] y2 [expr {$y+$w}] \
        strips $strips odd $odd gate $gbar comb [list [expr {$a1-0.115}] $cy1 [expr {$a2+0.115}] $cy2] bbars $bbars]
}

# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------

# A tap strip along x with its metal1, y being its lower edge.
proc tap {type x1 x2 y} {
    if {$type eq "n"} {set d nsubdiff; set c nsubdiffcont} else {set d psubdiff; set c psubdiffcont}
    rect $d $x1 $y $x2 [expr {$y+0.41}]
    rect $c [expr {$x1+0.12}] [expr {$y+0.12}] [expr {$x2-0.12}] [expr {$y+0.29}]
    rect locali [expr {$x1+0.04}] [expr {$y+0.12}] [expr {$x2-0.04}] [expr {$y+0.29}]
    rect viali [expr {$x1+0.12}] [expr {$y+0.12}] [expr {$x2-0.12}] [expr {$y+0.29}]
    rect metal1 [expr {$x1+0.06}] [expr {$y+0.09}] [expr {$x2-0.06}] [expr {$y+0.32}]
    return [list [expr {$x1+0.06}] [expr {$y+0.09}] [expr {$x2-0.06}] [expr {$y+0.32}]]
}

# A tap strip along y, 0.41 um wide
proc vtap {type x1 x2 y1 y2} {
    if {$type eq "n"} {set d nsubdiff; set c nsubdiffcont} else {set d psubdiff; set c psubdiffcont}
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect locali [expr {$x1+0.12}] [expr {$y1+0.04}] [expr {$x2-0.12}] [expr {$y2-0.04}]
    rect viali [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect metal1 [expr {$x1+0.09}] [expr {$y1+0.06}] [expr {$x2-0.09}] [expr {$y2-0.06}]
}

# Metal stack from metal1 up to metal3 or metal4 at one point
proc stack {x y top {dir v}} {
    via1 $x $y $dir
    via2 $x $y $dir
    if {$top eq "metal4"} {via3 $x $y}
}

# ------------------------------------------------------------------------------
# Ring inverter column
# ------------------------------------------------------------------------------

# PMOS above NMOS on shared poly fingers, the NMOS's top edge at y = 0 and the
# PMOS's bottom edge at y = gap.  Odd strips are the output, one metal1 strap
# each from the NMOS's bottom to the PMOS's top; even strips are the sources,
# joined by combs above and below.  The gate bar in the gap ends in a via1 on
# strip 0.  Returns a dict of shapes.
proc column {x wp wn nf ntype} {
    global gap sd source_m1
    set l 0.15
    set pitch [expr {$l + $sd}]
    set width [device_width $nf $l]
    set fp [expr {double($wp) / $nf}]
    set fn [expr {double($wn) / $nf}]
    set x2 [expr {$x + $width}]
    lassign [layers $ntype] ndiff nmos
    rect ndiff $x -$fn $x2 0
    rect pdiff $x $gap $x2 [expr {$gap + $fp}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $sd/2 + $i*$pitch}]
        lappend strips $cx
        # Source strips carry metal1 only near their comb, so that the
        # output straps beside them see little sidewall capacitance.
        if {$i % 2 == 0} {
            strip $ntype $cx -$fn 0 -$fn [expr {-$fn + min($fn, $source_m1)}]
            strip p $cx $gap [expr {$gap + $fp}] [expr {$gap + $fp - min($fp, $source_m1)}] [expr {$gap + $fp}]
        } else {
            strip $ntype $cx -$fn 0
            strip p $cx $gap [expr {$gap + $fp}]
        }
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + $sd + $j*$pitch}]
        lappend gates [expr {$gx + $l/2}]
        rect $nmos $gx -$fn [expr {$gx+$l}] 0
        rect pmos  $gx $gap [expr {$gx+$l}] [expr {$gap + $fp}]
        rect poly  $gx [expr {-$fn-0.13}] [expr {$gx+$l}] -$fn
        rect poly  $gx 0 [expr {$gx+$l}] $gap
        rect poly  $gx [expr {$gap+$fp}] [expr {$gx+$l}] [expr {$gap+$fp+0.13}]
    }

    # gate bar, reached at strip 0
    set c0 [lindex $strips 0]
    set yg 0.3
    rect poly [expr {[lindex $gates 0]-0.165}] [expr {$yg-0.165}] [expr {[lindex $gates end]+0.165}] [expr {$yg+0.165}]
    foreach g $gates {crect polycont $g $yg 0.17 0.17}
    rect locali [expr {$c0-0.085}] [expr {$yg-0.085}] [expr {[lindex $gates end]+0.165}] [expr {$yg+0.085}]
    crect viali $c0 $yg 0.17 0.17
    crect metal1 $c0 $yg 0.34 0.26
    crect via1 $c0 $yg 0.26 0.26
    crect metal2 $c0 $yg 0.34 0.26

    # output straps and source combs
    set drains {}
    for {set i 1} {$i <= $nf} {incr i 2} {
        set cx [lindex $strips $i]
        lappend drains $cx
        rect metal1 [expr {$cx-0.115}] -$fn [expr {$cx+0.115}] [expr {$gap + $fp}]
    }
    set ptop [expr {$gap + $fp}]
    set a2 [lindex $strips [expr {2*($nf/2)}]]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set cx [lindex $strips $i]
        rect metal1 [expr {$cx-0.115}] $ptop [expr {$cx+0.115}] [expr {$ptop+0.6}]
        rect metal1 [expr {$cx-0.115}] [expr {-$fn-0.6}] [expr {$cx+0.115}] -$fn
    }
    set pcomb [list [expr {$c0-0.115}] [expr {$ptop+0.2}] [expr {$a2+0.115}] [expr {$ptop+0.6}]]
    set ncomb [list [expr {$c0-0.115}] [expr {-$fn-0.6}] [expr {$a2+0.115}] [expr {-$fn-0.2}]]
    rect metal1 {*}$pcomb
    rect metal1 {*}$ncomb
    return [dict create x1 $x x2 $x2 strips $strips drains $drains gate $c0 \
        pcomb $pcomb ncomb $ncomb ptop $ptop nbottom [expr {-$fn}]]
}

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# every cell is drawn afresh, so stale cells of an earlier run must go
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] {file delete $old}

load ring -silent
select top cell
edit

# Columns left to right: name, PMOS and NMOS widths, fingers, input, output,
# PMOS source, NMOS source.  The n half mirrors the p half, and each latch
# sits next to the stage that drives its node.
set columns [list \
    Lp2 $latch_wp $latch_wn $latch_nf n2 p2 vr vss \
    A1p $main_wp  $main_wn  $main_nf  n2 p1 a1 b1  \
    B2p $main_wp  $main_wn  $main_nf  p1 p2 vr vss \
    Lp1 $latch_wp $latch_wn $latch_nf n1 p1 vr vss \
    Ln1 $latch_wp $latch_wn $latch_nf p1 n1 vr vss \
    B2n $main_wp  $main_wn  $main_nf  n1 n2 vr vss \
    A1n $main_wp  $main_wn  $main_nf  p2 n1 a1 b1  \
    Ln2 $latch_wp $latch_wn $latch_nf p2 n2 vr vss ]

# metal3 tracks for the ring nodes, two over the PMOS, two over the NMOS
set node_track [dict create \
    p1 [expr {$gap + 0.6}] p2 [expr {$gap + 0.6 + $track}] \
    n1 -0.6                n2 [expr {-0.6 - $track}]]

set x 0
foreach {name wp wn nf in out ps ns} $columns {
    set col($name) [column $x $wp $wn $nf nlvt]
    dict set col($name) in $in
    dict set col($name) out $out
    dict set col($name) ps $ps
    dict set col($name) ns $ns
    set x [expr {[dict get $col($name) x2] + ($name eq "Lp1" ? 2 * $column_gap : $column_gap)}]
}
set ring_right [expr {$x - $column_gap}]
set names [dict keys [array get col]]
set names {}
foreach {name wp wn nf in out ps ns} $columns {lappend names $name}

# node tracks: drains by via stacks, gates by a metal2 riser from the gap
foreach net {p1 n1 p2 n2} {set reach($net) {}}
foreach name $names {
    set c $col($name)
    set out [dict get $c out]
    set in [dict get $c in]
    foreach d [dict get $c drains] {
        stack $d [dict get $node_track $out] metal3
        lappend reach($out) $d
    }
    set g [dict get $c gate]
    set yt [dict get $node_track $in]
    rect metal2 [expr {$g-0.07}] [expr {min($yt, 0.3)}] [expr {$g+0.07}] [expr {max($yt, 0.3)}]
    via2 $g $yt v
    lappend reach($in) $g
}
foreach net {p1 n1 p2 n2} {
    set xs [lsort -real $reach($net)]
    wire metal3 0.33 [expr {[lindex $xs 0]}] [dict get $node_track $net] [expr {[lindex $xs end]}] [dict get $node_track $net]
}


# ------------------------------------------------------------------------------
# Ring rails: vr and a1 above, vss and b1 below
# ------------------------------------------------------------------------------

set ptop_max [expr {$gap + double($main_wp)/$main_nf}]
set nbot_max [expr {-double($latch_wn)/$latch_nf}]
set vr_y  [expr {$ptop_max + 1.35}]
set a1_y  [expr {$vr_y + 2.1}]
set vss_y [expr {$nbot_max - 1.35}]
set b1_y  [expr {$vss_y - 2.1}]
set rail  1.4
set left  -2.2
set right [expr {$ring_right + 2.2}]
foreach y [list $vss_y $b1_y] {wire metal2 $rail $left $y $right $y}

# combs to their rails
foreach name $names {
    set c $col($name)
    lassign [dict get $c pcomb] x1 y1 x2 y2
    set yp [expr {[dict get $c ps] eq "vr" ? $vr_y : $a1_y}]
    rect metal1 $x1 $y1 $x2 [expr {$yp - 0.1}]
    via1_row $x1 $x2 [expr {$yp - 0.35}]
    lassign [dict get $c ncomb] x1 y1 x2 y2
    set yn [expr {[dict get $c ns] eq "vss" ? $vss_y : $b1_y}]
    rect metal1 $x1 [expr {$yn - $rail/2}] $x2 $y2
    via1_row $x1 $x2 $yn
}

# well, and taps on the axis between the two halves
set axis [expr {([dict get $col(Lp1) x2] + [dict get $col(Ln1) x1]) / 2}]
rect nwell -1.0 [expr {$gap - 0.18}] [expr {$ring_right + 1.0}] [expr {$a1_y + $rail/2 + 0.5}]
vtap n [expr {$axis-0.205}] [expr {$axis+0.205}] [expr {$gap + 0.4}] [expr {$ptop_max - 0.3}]
vtap p [expr {$axis-0.205}] [expr {$axis+0.205}] [expr {$nbot_max + 0.3}] -0.4
rect metal1 [expr {$axis-0.115}] [expr {$vss_y}] [expr {$axis+0.115}] -0.4
via1 $axis $vss_y v


# ------------------------------------------------------------------------------
# Starved supply row above the rails
# ------------------------------------------------------------------------------

# Every device here has its fingers 25 um tall except the small ones.  Gates
# on the bottom take pbias or an enable input, gates on the top an enable.
set x_vdd_strap -23.5
set y0 [expr {$a1_y + 2.3}]
set bar_ys {}
foreach f {2 7 12.5 18 23} {lappend bar_ys [expr {$y0 + $f}]}
set enbl_y [expr {$y0 + $finger + 1.0}]
set enl_y  [expr {$enbl_y + 0.8}]
set vdd_y  [expr {$enl_y + 1.2}]
set pbias_y [expr {$y0 - 1.0}]

set x 0
set dev(M7)  [mos p $x $y0 [expr {double($enbl_wp)/$enbl_nf}] 0.15 $enbl_nf bottom [list [expr {$y0+3}] [expr {$y0+9}] [expr {$y0+21}]]]
set x [expr {[dict get $dev(M7) x2] + 1.4}]
set dev(M9)  [mos p $x $y0 [expr {double($enl_wp)/$enl_nf}] 0.15 $enl_nf bottom [list [expr {$y0+3}] [expr {$y0+6}]]]
set x [expr {[dict get $dev(M9) x2] + 1.4}]
# Each source is drawn in two halves with a well tap between them, so that
# no diffusion lies more than 15 um from a tap.
set source_half [expr {int($source_w / $finger / 2)}]
set dev(M55) [mos p $x $y0 $precharge_w 0.15 1 top [list [expr {$y0 + $precharge_w/2.0}]]]
set x [expr {[dict get $dev(M55) x2] + 1.4}]
set dev(M13) [mos p $x $y0 $keep_p_w 0.15 1 top]
set x [expr {[dict get $dev(M13) x2] + 1.0}]
set dev(M12) [mos p $x $y0 $keep_w $keep_l 1 bottom]
set x [expr {[dict get $dev(M12) x2] + 1.4}]
set dev(M60) [mos p $x $y0 [expr {double($dummy_w) / $dummy_nf}] $dummy_l $dummy_nf bottom]
set x [expr {[dict get $dev(M60) x2] + 1.4}]
set dev(M54) [mos p $x $y0 $reset_n1p_w 0.15 1 top]
set x [expr {[dict get $dev(M54) x2] + 1.4}]
set dev(M10a) [mos p $x $y0 $finger $source_l $source_half bottom $bar_ys]
set x [expr {[dict get $dev(M10a) x2] + 1.4}]
set dev(M10b) [mos p $x $y0 $finger $source_l $source_half bottom $bar_ys]
set x [expr {[dict get $dev(M10b) x2] + 1.4}]
set dev(M11) [mos p $x $y0 $finger 0.15 [expr {int($switch_w/$finger)}] top $bar_ys]
set x [expr {[dict get $dev(M11) x2] + 1.4}]
set dev(M14a) [mos p $x $y0 $finger $source_l $source_half bottom $bar_ys]
set x [expr {[dict get $dev(M14a) x2] + 1.4}]
set dev(M14b) [mos p $x $y0 $finger $source_l $source_half bottom $bar_ys]
set x [expr {[dict get $dev(M14b) x2] + 1.4}]
set dev(M15) [mos p $x $y0 $finger 0.15 [expr {int($switch_w/$finger)}] top $bar_ys]
set x [expr {[dict get $dev(M15) x2] + 1.4}]
set dev(M5)  [mos p $x $y0 $finger 0.15 [expr {int($rail_a_w/$finger)}] top $bar_ys]
set top_right [expr {[dict get $dev(M5) x2] + 1.4}]

# s1 and s2 bars run on from each source into its switch
foreach {a b} {M10a M10b M10b M11 M14a M14b M14b M15} {
    foreach y $bar_ys {
        rect metal2 [lindex [dict get $dev($a) odd] end] [expr {$y-0.13}] [lindex [dict get $dev($b) odd] 0] [expr {$y+0.13}]
    }
}

# combs: vdd up to the rail, vr down through the a1 rail.  A comb from above
# stops in the vr rail's upper half and one from below in its lower half, so
# that the two never meet where they overlap in x.
foreach name {M7 M9 M12 M10a M10b M14a M14b} {
    lassign [dict get $dev($name) comb] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$vdd_y + 0.5}]
}
foreach name {M13 M54 M11 M15 M5} {
    lassign [dict get $dev($name) comb] x1 y1 x2 y2
    rect metal1 $x1 [expr {$vr_y + 0.1}] $x2 $y2
    via1_row $x1 $x2 [expr {$vr_y + 0.35}]
}
rect metal1 -1.0 [expr {$vdd_y - 0.5}] $top_right [expr {$vdd_y + 0.5}]
rect metal1 [expr {$x_vdd_strap - 0.3}] [expr {$vdd_y - 0.5}] -1.0 [expr {$vdd_y + 0.5}]
tap n -1.0 $top_right [expr {$vdd_y + 0.6}]
rect metal1 -1.0 [expr {$vdd_y + 0.4}] $top_right [expr {$vdd_y + 0.7}]

# taps between the devices, tied up to the vdd rail
foreach name {M9 M55 M13 M60 M10a M10b M11 M14a M14b M15 M5} {
    set xt [expr {[dict get $dev($name) x1] - 0.7}]
    vtap n [expr {$xt-0.205}] [expr {$xt+0.205}] [expr {$y0 + 0.3}] [expr {$y0 + 11.5}]
    rect metal1 [expr {$xt-0.115}] [expr {$y0 + 11.0}] [expr {$xt+0.115}] $vdd_y
}
rect nwell -1.5 [expr {$a1_y + $rail/2}] [expr {$top_right + 0.5}] [expr {$vdd_y + 1.5}]

# pbias gates
set pb {}
foreach name {M12 M60 M10a M10b M14a M14b} {
    lassign [dict get $dev($name) gate] x1 y1 x2 y2
    set xc [expr {($x1+$x2)/2}]
    rect metal1 [expr {$xc-0.13}] [expr {$pbias_y - 0.16}] [expr {$xc+0.13}] $y2
    stack $xc $pbias_y metal3 h
    lappend pb $xc
}
wire metal3 0.5 [lindex $pb 0] $pbias_y [expr {$top_right}] $pbias_y

# enable gates up to their lines
set en_top {}
foreach name {M11 M15 M5} {
    lassign [dict get $dev($name) gate] x1 y1 x2 y2
    foreach xc [list [expr {$x1+0.3}] [expr {$x2-0.3}]] {
        rect metal1 [expr {$xc-0.13}] $y1 [expr {$xc+0.13}] [expr {$enbl_y+0.16}]
        via1 $xc $enbl_y v
    }
}
lassign [dict get $dev(M54) gate] x1 y1 x2 y2
set xc [expr {($x1+$x2)/2}]
rect metal1 [expr {$xc-0.13}] $y1 [expr {$xc+0.13}] [expr {$enl_y+0.16}]
via1 $xc $enl_y v

# M60, the dummy source on pbias, has every strip on enl: odd strips up into
# the comb, the comb up to the enl line
set c [dict get $dev(M60) comb]
foreach sx [dict get $dev(M60) odd] {
    rect metal1 [expr {$sx-0.115}] [dict get $dev(M60) y2] [expr {$sx+0.115}] [lindex $c 3]
}
set xm [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
rect metal1 [expr {$xm-0.13}] [lindex $c 1] [expr {$xm+0.13}] [expr {$enl_y+0.16}]
via1 $xm $enl_y v

# M55 precharges b1 from vdd: gate up to enl, source bar onto the well tap
# on its left, drain comb down to the b1 rail on metal4
lassign [dict get $dev(M55) gate] x1 y1 x2 y2
set xg [expr {($x1+$x2)/2}]
rect metal1 [expr {$xg-0.13}] $y1 [expr {$xg+0.13}] [expr {$enl_y+0.16}]
via1 $xg $enl_y v
set xt [expr {[dict get $dev(M55) x1] - 0.7}]
lassign [lindex [dict get $dev(M55) bbars] 0] bx1 by1 bx2 by2
rect metal2 [expr {$xt - 0.13}] $by1 $bx2 $by2
via1 $xt [expr {($by1+$by2)/2}] v
set b1x [lindex [dict get $dev(M55) strips] 0]
set b1_top [expr {$y0 - 0.5}]
stack $b1x $b1_top metal4
wire metal4 0.45 $b1x $b1_top $b1x $b1_y
via3 $b1x $b1_y
via2 $b1x $b1_y v

# M7 drives enbl through a strap on its left, M9 drives enl through metal3
set xs [expr {[dict get $dev(M7) x1] - 0.6}]
foreach y [lrange [dict get $dev(M7) bbars] 0 end] {
    lassign $y bx1 by1 bx2 by2
    rect metal2 [expr {$xs-0.3}] $by1 $bx2 $by2
}
rect metal2 [expr {$xs-0.3}] [expr {$y0+2.8}] [expr {$xs+0.3}] [expr {$enbl_y+0.2}]
wire metal2 0.4 [expr {$xs-3.0}] $enbl_y [lindex [dict get $dev(M5) gate] 2] $enbl_y
set xs3 [expr {[dict get $dev(M9) x1] - 0.35}]
foreach y [dict get $dev(M9) bbars] {
    lassign $y bx1 by1 bx2 by2
    rect metal2 [expr {$xs3-0.2}] $by1 $bx2 $by2
    via2 $xs3 [expr {($by1+$by2)/2}] v
}
wire metal3 0.33 $xs3 [expr {$y0+3}] $xs3 $enl_y
via2 $xs3 $enl_y h
wire metal2 0.4 [expr {$xs-3.8}] $enl_y [expr {$xc+0.2}] $enl_y

# M13 is a diode: drain strip joined to its gate bar
set s1x [lindex [dict get $dev(M13) strips] 1]
rect metal1 [expr {$s1x-0.115}] [expr {$y0+$keep_p_w}] [expr {$s1x+0.115}] [expr {$y0+$keep_p_w+0.44}]

# M12 drain and M54 drain leave on metal4
set m12x [lindex [dict get $dev(M12) strips] 1]
stack $m12x [expr {$y0 + 2.0}] metal4
wire metal4 0.45 $m12x [expr {$y0 + 2.0}] $m12x $vr_y
via3 $m12x $vr_y
via2 $m12x $vr_y
set m54x [lindex [dict get $dev(M54) strips] 1]
stack $m54x [expr {$y0 + 1.0}] metal4
set n1y [expr {$gap + 3.5}]
set n1x [lindex [dict get $col(A1n) drains] 0]
stack $n1x $n1y metal4
wire metal4 0.45 $m54x $n1y $m54x [expr {$y0 + 1.0}]
wire metal4 0.45 $m54x $n1y $n1x $n1y

# M5 drives a1 through a strap on its right
set xs [expr {[dict get $dev(M5) x2] + 0.6}]
foreach y [dict get $dev(M5) bbars] {
    lassign $y bx1 by1 bx2 by2
    rect metal2 $bx1 $by1 [expr {$xs+0.3}] $by2
}
rect metal2 [expr {$xs-0.3}] [expr {$a1_y}] [expr {$xs+0.3}] [lindex $bar_ys end]
foreach y [list $vr_y $a1_y] {wire metal2 $rail $left $y [expr {$xs+0.3}] $y}


# ------------------------------------------------------------------------------
# Reset row and enable drivers below the rails
# ------------------------------------------------------------------------------

set yb [expr {$b1_y - $rail/2 - 1.2}]
set x_k1   -2.3
set x_enbl_i -5.0
set x_enbl -6.6
set x_enl  -7.4

# resets under the latch column of their node, drains up on metal4
foreach {name w node gnet} [list M53 $reset_p2_w Lp2 en_b M50 $reset_p1_w Lp1 enbl \
                                 M52 $reset_n1_w Ln1 en_b M51 $reset_n2_w Ln2 enbl] {
    set dev($name) [mos n [dict get $col($node) x1] [expr {$yb - $w}] $w 0.15 1 bottom]
    dict set dev($name) net $gnet
    set dx [lindex [dict get $dev($name) strips] 1]
    stack $dx [expr {$yb - $w/2.0}] metal4
    stack $dx -2.4 metal4
    wire metal4 0.5 $dx [expr {$yb - $w/2.0}] $dx -2.4
    lassign [dict get $dev($name) comb] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$vss_y + $rail/2}]
    via1 [expr {($x1+$x2)/2}] [expr {$vss_y + 0.35}] v
}

# b1 switch to the right of the ring, its vss bars up on metal3
set w6 [expr {double($rail_b_w) / $rail_b_nf}]
set dev(M6) [mos nlvt [expr {$ring_right + 3.0}] [expr {$yb - $w6}] $w6 0.15 $rail_b_nf bottom \
    [list [expr {$yb - $w6 + 2}] [expr {$yb - $w6/2}] [expr {$yb - 2}]]]
lassign [dict get $dev(M6) comb] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$b1_y + $rail/2}]
via1_row $x1 $x2 $b1_y
wire metal2 $rail $right $b1_y $x2 $b1_y
set xv [expr {[dict get $dev(M6) x2] + 0.6}]
foreach b [dict get $dev(M6) bbars] {
    lassign $b bx1 by1 bx2 by2
    rect metal2 $bx1 $by1 [expr {$xv + 0.2}] $by2
    via2 $xv [expr {($by1+$by2)/2}] v
}
wire metal3 0.5 $xv [expr {$yb - $w6 + 2}] $xv $vss_y
via2 $xv $vss_y v
wire metal2 $rail $right $vss_y [expr {$xv + 0.3}] $vss_y

# substrate taps beside the row, tied up to the vss rail
foreach xt [list -15.7 -0.75 [expr {[dict get $col(Ln2) x2] + 0.8}] [expr {$ring_right + 2.3}]] {
    vtap p [expr {$xt-0.205}] [expr {$xt+0.205}] [expr {$yb - 9.0}] [expr {$yb - 0.2}]
    rect metal1 [expr {$xt-0.115}] [expr {$yb - 0.5}] [expr {$xt+0.115}] [expr {$vss_y + 0.16}]
    via1 $xt $vss_y v
}

# enable drivers and the keep-alive diode to the left
set top_b $yb
set fn18 [expr {double($enl_wn) / $enl_nf}]
set fn8  [expr {double($enbl_wn) / $enbl_nf}]
set dev(M18) [mos n -15.0 [expr {$top_b - $fn18}] $fn18 0.15 $enl_nf bottom [list [expr {$top_b - 2.0}]]]
set dev(M8) [mos n -12.5 [expr {$top_b - $fn8}] $fn8 0.15 $enbl_nf bottom \
    [list [expr {$top_b - $fn8 + 2.0}] [expr {$top_b - $fn8/2}] [expr {$top_b - 4.5}]]]
set dev(M17) [mos nlvt -3.2 [expr {$top_b - $keep_n_w}] $keep_n_w 0.15 1 bottom]
foreach name {M18 M8 M17} {
    lassign [dict get $dev($name) comb] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$vss_y + $rail/2}]
    via1 [expr {($x1+$x2)/2}] $vss_y v
}
wire metal2 $rail [expr {$x_vdd_strap - 0.3}] $vss_y $left $vss_y
foreach {name xv} [list M8 $x_enbl M18 $x_enl] {
    foreach b [dict get $dev($name) bbars] {
        lassign $b bx1 by1 bx2 by2
        rect metal2 $bx1 $by1 [expr {$xv + 0.2}] $by2
        via2 $xv [expr {($by1+$by2)/2}] v
    }
}
set s1x [lindex [dict get $dev(M17) strips] 1]
lassign [dict get $dev(M17) gate] x1 y1 x2 y2
rect metal1 [expr {$s1x-0.115}] $y1 [expr {$s1x+0.115}] [dict get $dev(M17) y1]

# gate lines under the row
set bottom [expr {$top_b - max($fn8, $w6) - 1.2}]
set line_y [dict create enbl $bottom en_b [expr {$bottom - 0.8}] enl [expr {$bottom - 1.6}] \
    enbl_i [expr {$bottom - 2.4}]]
foreach {name net} {M53 en_b M50 enbl M52 en_b M51 enbl M6 enl M8 enbl_i M18 enbl} {
    lassign [dict get $dev($name) gate] x1 y1 x2 y2
    set xc [expr {$name eq "M6" ? $x1 + 0.3 : ($x1+$x2)/2}]
    set yl [dict get $line_y $net]
    rect metal1 [expr {$xc-0.13}] [expr {$yl-0.16}] [expr {$xc+0.13}] $y2
    via1 $xc $yl v
    lappend line_x($net) $xc
}
foreach {net xv} [list enbl $x_enbl enl $x_enl enbl_i $x_enbl_i en_b -16.0] {
    set xs [concat $line_x($net) $xv]
    set yl [dict get $line_y $net]
    wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $yl [tcl::mathfunc::max {*}$xs] $yl
    if {$net ne "en_b"} {via2 $xv $yl h}
}

# verticals on the left edge: enables to the top row, k1 on metal4
foreach {xv ytop} [list $x_enbl $enbl_y $x_enl $enl_y] {
    wire metal3 0.4 $xv [dict get $line_y enl] $xv $ytop
    via2 $xv $ytop h
}
wire metal2 0.4 $x_enbl $enbl_y [expr {[dict get $dev(M7) x1] - 0.6}] $enbl_y
wire metal2 0.4 $x_enl $enl_y [expr {[dict get $dev(M7) x1] - 0.6}] $enl_y
foreach {name xv} [list M7 $x_enbl_i M9 $x_enbl] {
    lassign [dict get $dev($name) gate] x1 y1 x2 y2
    set yg [expr {$name eq "M9" ? $a1_y + $rail/2 + 0.95 : $a1_y + $rail/2 + 0.45}]
    set xc [expr {($x1+$x2)/2}]
    rect metal1 [expr {$xc-0.13}] [expr {$yg-0.16}] [expr {$xc+0.13}] $y2
    via1 $xc $yg v
    wire metal2 0.3 $xv $yg $xc $yg
    via2 $xv $yg h
    if {$name eq "M7"} {wire metal3 0.4 $xv [dict get $line_y enbl_i] $xv $yg}
}
lassign [dict get $dev(M13) gate] x1 y1 x2 y2
set kx [expr {$x1 + 0.2}]
set ky [expr {($y1+$y2)/2}]
stack $kx $ky metal4 h
lassign [dict get $dev(M17) gate] x1 y1 x2 y2
set kx2 [expr {$x1 + 0.2}]
set ky2 [expr {($y1+$y2)/2}]
stack $kx2 $ky2 metal4 h
wire metal4 0.5 $kx2 $ky $kx $ky
wire metal4 0.5 $kx2 $ky2 $kx2 $ky

# ------------------------------------------------------------------------------
# Charge-return capacitor from vr to enl
# ------------------------------------------------------------------------------

# A MIM right of the ring columns: its metal3 bottom plate drops to the enl
# gate line, its metal4 top plate rises to the vr rail.
set kick_x [expr {$ring_right + 3.2}]
set kick_y -3.3
rect metal3 [expr {$kick_x - 0.2}] [expr {$kick_y - 0.2}] [expr {$kick_x + $kick_w + 0.2}] [expr {$kick_y + $kick_l + 0.2}]
rect mimcap $kick_x $kick_y [expr {$kick_x + $kick_w}] [expr {$kick_y + $kick_l}]
rect mimcapcontact [expr {$kick_x + 0.2}] [expr {$kick_y + 0.2}] [expr {$kick_x + $kick_w - 0.2}] [expr {$kick_y + $kick_l - 0.2}]
rect metal4 [expr {$kick_x + 0.195}] [expr {$kick_y + 0.195}] [expr {$kick_x + $kick_w - 0.195}] [expr {$kick_y + $kick_l - 0.195}]
set xk [expr {$kick_x + $kick_w / 2.0}]
rect metal4 [expr {$xk - 0.3}] [expr {$kick_y + $kick_l - 1.0}] [expr {$xk + 0.3}] [expr {$vr_y + 0.25}]
via3 $xk $vr_y
via2 $xk $vr_y h
set xe [expr {$kick_x}]
wire metal3 0.4 $xe [dict get $line_y enl] $xe $kick_y
via2 $xe [dict get $line_y enl] h

# ------------------------------------------------------------------------------
# First enable inverters, left of the ring
# ------------------------------------------------------------------------------

# A column like the ring's, sourced from vdd and vss, its output on metal2 to
# the vertical that feeds the second inverter.
set enable_in [list \
    E1 $enbl_in_wp $enbl_in_wn $enbl_in_nf ring_en_b $x_enbl_i 1.6 ]
set x [expr {$x_vdd_strap + 0.9}]
set ptop_in 0
foreach {name wp wn nf in xv yo} $enable_in {
    set col($name) [column $x $wp $wn $nf n]
    set c $col($name)
    lassign [dict get $c pcomb] x1 y1 x2 y2
    rect metal1 [expr {$x_vdd_strap - 0.115}] $y1 $x2 $y2
    lassign [dict get $c ncomb] x1 y1 x2 y2
    rect metal1 $x1 [expr {$vss_y - 0.2}] $x2 $y2
    foreach d [dict get $c drains] {via1 $d $yo v}
    wire metal2 0.3 [lindex [dict get $c drains] 0] $yo $xv $yo
    via2 $xv $yo h
    set input_pad($in) [list [dict get $c gate] 0.3]
    set ptop_in [expr {max($ptop_in, [dict get $c ptop])}]
    set x [expr {[dict get $c x2] + 1.2}]
}
set x_in_right [expr {$x - 1.2}]
rect metal1 [expr {$x_vdd_strap - 0.115}] [expr {$gap + 0.3}] [expr {$x_vdd_strap + 0.115}] $vdd_y
vtap n [expr {$x_vdd_strap - 0.205}] [expr {$x_vdd_strap + 0.205}] [expr {$gap + 0.3}] [expr {$ptop_in - 0.3}]
rect nwell [expr {$x_vdd_strap - 0.6}] [expr {$gap - 0.18}] [expr {$x_in_right + 0.6}] [expr {$ptop_in + 1.0}]
tap p [expr {$x_vdd_strap - 0.3}] $x_in_right [expr {$vss_y - 0.205}]
foreach name {E1} {
    set xc [expr {([lindex [dict get $col($name) ncomb] 0] + [lindex [dict get $col($name) ncomb] 2]) / 2}]
    via1 $xc $vss_y v
}

# ------------------------------------------------------------------------------
# Ring ports
# ------------------------------------------------------------------------------

foreach net {p1 n1 p2 n2} {
    label_port $net metal3 [expr {[lindex [lsort -real $reach($net)] 0]}] [dict get $node_track $net]
}
label_port vdd       metal1 0 $vdd_y
label_port vss       metal2 $left $vss_y
label_port vr        metal2 $left $vr_y
label_port pbias     metal3 $top_right $pbias_y
label_port en_b      metal2 -16.0 [dict get $line_y en_b]
# ring_en drives no device of the ring as netlisted, so its pin is a bare pad
crect metal2 [expr {$x_vdd_strap + 0.5}] -2.0 0.5 0.5
label_port ring_en   metal2 [expr {$x_vdd_strap + 0.5}] -2.0
label_port ring_en_b metal2 {*}$input_pad(ring_en_b)

select top cell
save ring


# ------------------------------------------------------------------------------
# DAC placement
# ------------------------------------------------------------------------------

# The DAC shares the ring's frame.  Its array sits under the ring's top row,
# right of the b1 switch, and its mirror continues the top row.
set array_rows    7
set unit_dx       [expr {[device_width 1 $unit_l] + 0.62}]
set unit_dy       3.0
set track_pitch   0.5
set bus_pitch     0.7
set array_x       [expr {ceil(([dict get $dev(M6) x2] + 5.0) * 2) / 2}]
set array_top     [expr {$vr_y - $rail/2 - 0.7}]

# ------------------------------------------------------------------------------
# Common-centroid assignment
# ------------------------------------------------------------------------------

# Nets in order of size, the odd one placed at the centre.  Every other net
# takes pairs of units mirrored about the centre, dealt out in raster order
# to the net furthest behind its share, so that each bit spreads over the
# whole array.  Filler dummies take pairs at the row ends.
set unit_nets [list base bit4 bit3 bit2 bit1 bit0]
set unit_count [dict create base $base_units]
foreach bit {0 1 2 3 4} n $bit_units {dict set unit_count bit$bit $n}
set total_units 0
set odd {}
dict for {net n} $unit_count {
    incr total_units $n
    if {$n % 2} {lappend odd $net}
}
if {[llength $odd] != 1} {error "common centroid needs exactly one net with an odd unit count: $odd"}
set array_cols [expr {int(ceil(double($total_units) / $array_rows))}]
if {$array_cols % 2 == 0} {incr array_cols}
set fill_pairs [expr {($array_cols * $array_rows - $total_units) / 2}]
if {$unit_l < 3.4} {error "unit L of $unit_l um leaves no room for seven tracks over the gate"}

set centre_col [expr {($array_cols - 1) / 2}]
set centre_row [expr {($array_rows - 1) / 2}]
array unset slot
set slot($centre_col,$centre_row) [lindex $odd 0]
for {set k 0} {$k < $fill_pairs} {incr k} {
    set c [expr {$k / $array_rows}]
    set r [expr {$k % $array_rows}]
    set slot($c,$r) dummy
    set slot([expr {$array_cols-1-$c}],[expr {$array_rows-1-$r}]) dummy
}
set given [dict create]
foreach net $unit_nets {dict set given $net [expr {$net eq [lindex $odd 0] ? 1 : 0}]}
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_cols} {incr c} {
        if {[info exists slot($c,$r)]} {continue}
        set best {}
        set best_share 2.0
        foreach net $unit_nets {
            set n [dict get $unit_count $net]
            if {[dict get $given $net] >= $n} {continue}
            set share [expr {double([dict get $given $net]) / $n}]
            if {$share < $best_share} {set best $net; set best_share $share}
        }
        set slot($c,$r) $best
        set slot([expr {$array_cols-1-$c}],[expr {$array_rows-1-$r}]) $best
        dict incr given $best 2
    }
}

# map into the log, top row first
set letter [dict create base B bit4 4 bit3 3 bit2 2 bit1 1 bit0 0 dummy .]
for {set r [expr {$array_rows - 1}]} {$r >= 0} {incr r -1} {
    set text ""
    for {set c 0} {$c < $array_cols} {incr c} {append text [dict get $letter $slot($c,$r)]}
    puts "unit map: $text"
}

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

load dac -silent
select top cell
edit

# The array has a ring of dummies around the units; every dummy has its
# gate, drain and source on vss.
set cols [expr {$array_cols + 2}]
set rows [expr {$array_rows + 2}]
set array_y [expr {$array_top - $rows * $unit_dy + 0.3}]
set array_right [expr {$array_x + $cols * $unit_dx - 0.62}]
set spine_left  [expr {$array_x - 0.75}]
set spine_right [expr {$array_right + 0.75}]
set track_net [dict create base 0 bit0 1 bit1 2 bit2 3 bit3 4 bit4 5 ibias 6]
set ibias_col 2

proc track_x {col net} {
    global array_x unit_dx track_pitch track_net
    return [expr {$array_x + $col * $unit_dx + 0.75 + [dict get $track_net $net] * $track_pitch}]
}

for {set j 0} {$j < $rows} {incr j} {
    set y [expr {$array_y + $j * $unit_dy}]
    tap p [expr {$spine_left - 0.2}] [expr {$spine_right + 0.2}] [expr {$y - 0.71}]
    set line {}
    for {set i 0} {$i < $cols} {incr i} {
        set x [expr {$array_x + $i * $unit_dx}]
        set net dummy
        if {$i > 0 && $i <= $array_cols && $j > 0 && $j <= $array_rows} {
            set net $slot([expr {$i-1}],[expr {$j-1}])
        }
        set u [mos n $x $y $unit_w $unit_l 1 top]
        set drain [lindex [dict get $u strips] 1]
        lassign [dict get $u gate] gx1 gy1 gx2 gy2
        if {$net eq "dummy"} {
            set line {}
            rect metal1 [expr {$drain-0.115}] [expr {$y - 0.5}] [expr {$drain+0.115}] $y
            rect metal1 [expr {$gx1 + 0.2}] $gy1 $gx2 [expr {$y + $unit_dy - 0.55}]
        } else {
            set tx [track_x $i $net]
            set ym [expr {$y + $unit_w / 2.0}]
            rect metal1 [expr {$tx-0.13}] [expr {$ym-0.13}] $drain [expr {$ym+0.13}]
            via1 $tx $ym v
            lappend reach_unit($i,$net) $ym
            if {[llength $line]} {rect metal1 [lindex $line end] $gy1 $gx1 $gy2}
            lappend line $gx2
            if {$i == $ibias_col} {via1 [track_x $i ibias] [expr {($gy1+$gy2)/2}] v}
        }
    }
}
set j $rows
tap p [expr {$spine_left - 0.2}] [expr {$spine_right + 0.2}] [expr {$array_y + $j * $unit_dy - 0.71}]
foreach xs [list $spine_left $spine_right] {
    rect metal1 [expr {$xs-0.15}] [expr {$array_y - 0.62}] [expr {$xs+0.15}] [expr {$array_y + $rows * $unit_dy - 0.39}]
}

# drain tracks down to one metal1 bus a net, below the array
set bus_top [expr {$array_y - 1.4}]
foreach net {base bit0 bit1 bit2 bit3 bit4} {
    set k [dict get $track_net $net]
    set yb [expr {$bus_top - $k * $bus_pitch}]
    set xs {}
    foreach key [array names reach_unit *,$net] {
        set i [lindex [split $key ,] 0]
        set tx [track_x $i $net]
        set ytop [tcl::mathfunc::max {*}$reach_unit($key)]
        rect metal2 [expr {$tx-0.13}] $yb [expr {$tx+0.13}] $ytop
        via1 $tx $yb h
        lappend xs $tx
    }
    set bus_y($net) $yb
    set bus_x($net) [lsort -real $xs]
    rect metal1 [expr {[lindex $bus_x($net) 0]-0.16}] [expr {$yb-0.15}] [expr {[lindex $bus_x($net) end]+0.16}] [expr {$yb+0.15}]
}
set bus_bottom [expr {$bus_top - 5 * $bus_pitch - 0.15}]

# ------------------------------------------------------------------------------
# Switches and reference
# ------------------------------------------------------------------------------

# Switches hang below the buses on a common bottom edge, their fingers at most
# 2 um.  Each source comb reaches its bus on a metal2 riser, the drains share
# a metal2 pbias line, and each gate drops to a pad.
set switch_h 2.0
set row_h [expr {max($switch_h, $diode_w, $foot_w, $clamp_w)}]
set row_y [expr {$bus_bottom - 1.2 - $row_h - 0.7}]
set pbias_line_y [expr {$row_y + 0.21}]
set pad_y   [expr {$row_y - 1.3}]
set en_y    [expr {$row_y - 2.2}]
set switch_nets [list base en $base_switch_w]
foreach bit {0 1 2 3 4} w $bit_switch_w {lappend switch_nets bit$bit c$bit $w}

# Each riser runs in the gap between two unit columns, clear of their tracks.
set column 5
set switch_xs {}
foreach {net gate w} $switch_nets {
    set nf [expr {int(ceil($w / $switch_h))}]
    set fw [expr {double($w) / $nf}]
    set riser [expr {$array_x + $column * $unit_dx + 4.85}]
    set x [expr {$riser - 0.35 - 0.26 - 2 * ($nf / 2) * 0.44}]
    set sw [mos n $x $row_y $fw 0.15 $nf bottom [list $pbias_line_y]]
    lassign [dict get $sw comb] cx1 cy1 cx2 cy2
    rect metal1 $cx1 $cy1 [expr {$riser + 0.13}] $cy2
    via1 $riser [expr {($cy1+$cy2)/2}] v
    rect metal2 [expr {$riser-0.13}] [expr {($cy1+$cy2)/2}] [expr {$riser+0.13}] $bus_y($net)
    via1 $riser $bus_y($net) h
    rect metal1 [expr {min($riser, [lindex $bus_x($net) 0]) - 0.16}] [expr {$bus_y($net)-0.15}] \
                [expr {max($riser, [lindex $bus_x($net) end]) + 0.16}] [expr {$bus_y($net)+0.15}]
    lassign [dict get $sw gate] gx1 gy1 gx2 gy2
    set gx [expr {($gx1+$gx2)/2}]
    set gy [expr {$gate eq "en" ? $en_y : $pad_y}]
    rect metal1 [expr {$gx-0.13}] [expr {$gy-0.16}] [expr {$gx+0.13}] $gy2
    via1 $gx $gy v
    if {$gate ne "en"} {set pad($gate) [list $gx $gy]}
    if {$gate eq "en"} {lappend en_xs $gx}
    lappend switch_xs [dict get $sw x1] [dict get $sw x2]
    incr column
}
set switch_left [tcl::mathfunc::min {*}$switch_xs]

# pbias leaves the switch row on metal3, up to the ring's starving gate line
set pbias_x [expr {$spine_right + 1.6}]
wire metal2 0.26 $switch_left $pbias_line_y $pbias_x $pbias_line_y
via2 $pbias_x $pbias_line_y h
wire metal3 0.5 $pbias_x $pbias_line_y $pbias_x $pbias_y

# Reference left of the switches: foot, diode and clamp on one tap.  The
# diode's gate bar takes the ibias track from above, and its drain is tied up
# to that bar.
set x [expr {$array_x + $unit_dx + 0.2}]
set foot  [mos n $x $row_y $foot_w 0.15 1 top]
set x [expr {[dict get $foot x2] + 0.9}]
set diode_dev [mos n $x $row_y $diode_w $diode_l 1 top]
set x [expr {[dict get $diode_dev x2] + 1.2}]
set clamp [mos n $x $row_y $clamp_w 0.15 1 top]

set tap_y [expr {$row_y - 1.6}]
tap p [expr {[dict get $foot x1] - 0.4}] [expr {[dict get $clamp x2] + 0.4}] $tap_y
rect metal1 [expr {$spine_left - 0.15}] [expr {$tap_y + 0.09}] [expr {[dict get $foot x1] - 0.3}] [expr {$tap_y + 0.32}]
rect metal1 [expr {$spine_left - 0.15}] [expr {$tap_y + 0.09}] [expr {$spine_left + 0.15}] $array_y
foreach dev_ref [list $foot $clamp] {
    lassign [dict get $dev_ref comb] cx1 cy1 cx2 cy2
    rect metal1 $cx1 [expr {$tap_y + 0.2}] $cx2 $cy2
}

# nfoot: foot drain to diode source, under the devices
set foot_d [lindex [dict get $foot strips] 1]
lassign [dict get $diode_dev comb] cx1 cy1 cx2 cy2
rect metal1 [expr {$foot_d-0.115}] $cy1 [expr {$foot_d+0.115}] $row_y
rect metal1 [expr {$foot_d-0.115}] $cy1 $cx2 $cy2

# diode: drain strip up to its own gate bar, ibias track down onto the bar
set diode_d [lindex [dict get $diode_dev strips] 1]
lassign [dict get $diode_dev gate] gx1 gy1 gx2 gy2
rect metal1 [expr {$diode_d-0.115}] [expr {$row_y + $diode_w}] [expr {$diode_d+0.115}] $gy2
rect metal1 $gx1 $gy1 [expr {$diode_d+0.115}] $gy2
set ibias_x [track_x $ibias_col ibias]
set ibias_land [expr {($gx1 + $gx2) / 2}]
via1 $ibias_land [expr {($gy1+$gy2)/2}] v
rect metal2 [expr {$ibias_x-0.13}] [expr {$bus_bottom - 0.6}] [expr {$ibias_x+0.13}] [expr {$array_y + ($rows - 2) * $unit_dy + 2.0}]
wire metal2 0.26 $ibias_x [expr {$bus_bottom - 0.6}] $ibias_land [expr {$bus_bottom - 0.6}]
rect metal2 [expr {$ibias_land-0.13}] [expr {($gy1+$gy2)/2}] [expr {$ibias_land+0.13}] [expr {$bus_bottom - 0.6}]

# clamp drain to the diode's drain on metal2
set clamp_d [lindex [dict get $clamp strips] 1]
set ym [expr {$row_y + $clamp_w / 2.0}]
via1 $clamp_d $ym v
via1 $diode_d $ym v
wire metal2 0.26 $diode_d $ym $clamp_d $ym

# foot and clamp gates drop to the en line and the en_b pad on metal2
foreach {dev_ref net} [list $foot en $clamp en_b] {
    lassign [dict get $dev_ref gate] gx1 gy1 gx2 gy2
    if {$net eq "en"} {
        set gx [expr {[dict get $dev_ref x1] - 0.35}]
        rect metal1 $gx $gy1 $gx2 $gy2
    } else {
        set gx [expr {[dict get $dev_ref x2] + 0.35}]
        rect metal1 $gx1 $gy1 $gx $gy2
    }
    via1 $gx [expr {($gy1+$gy2)/2}] v
    set gy [expr {$net eq "en" ? $en_y : $pad_y}]
    rect metal2 [expr {$gx-0.13}] $gy [expr {$gx+0.13}] [expr {($gy1+$gy2)/2}]
    if {$net eq "en"} {lappend en_xs $gx; via1 $gx $gy h} else {set pad(en_b) [list $gx $gy]}
}
set en_xs [lsort -real $en_xs]

# ------------------------------------------------------------------------------
# Mirror diode and pull-up, continuing the ring's top row
# ------------------------------------------------------------------------------

set mirror_nf [size dac $mirror nf]
set mirror_fw [expr {double($mirror_w) / $mirror_nf}]
set mirror_bars {}
for {set b 2.0} {$b < $mirror_fw - 1.0} {set b [expr {$b + 6.0}]} {lappend mirror_bars [expr {$y0 + $b}]}
set x $top_right
set mirror_dev [mos p $x $y0 $mirror_fw $mirror_l $mirror_nf bottom $mirror_bars]
set strap_x [expr {[dict get $mirror_dev x2] + 0.6}]
set x [expr {[dict get $mirror_dev x2] + 1.4}]
set pullup [mos p $x $y0 $pullup_w 0.15 1 bottom [list [expr {$y0 + 1}]]]
set row_right [expr {[dict get $pullup x2] + 1.4}]

# pull-up source up to the vdd rail, which runs on over both
lassign [dict get $pullup comb] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$vdd_y + 0.5}]

# M103's drains land on metal2 at the middle of the mirror's source comb
lassign [dict get $mirror_dev comb] x1 y1 x2 y2
set drop_x [expr {($x1 + $x2) / 2}]
set comb_y [expr {($y1 + $y2) / 2}]
via1 $drop_x $comb_y h
rect metal1 [expr {$top_right - 1.0}] [expr {$vdd_y - 0.5}] $row_right [expr {$vdd_y + 0.5}]
tap n [expr {$top_right + 0.6}] $row_right [expr {$vdd_y + 0.6}]
rect metal1 [expr {$top_right - 1.0}] [expr {$vdd_y + 0.4}] $row_right [expr {$vdd_y + 0.7}]
set xt [expr {$top_right - 0.7}]
vtap n [expr {$xt-0.205}] [expr {$xt+0.205}] [expr {$y0 + 0.3}] [expr {$y0 + 11.5}]
rect metal1 [expr {$xt-0.115}] [expr {$y0 + 11.0}] [expr {$xt+0.115}] $vdd_y
rect nwell [expr {$top_right - 1.5}] [expr {$a1_y + $rail/2}] [expr {$row_right + 0.5}] [expr {$vdd_y + 1.5}]

# diode: gate bar and drain bars both onto the pbias line
lassign [dict get $mirror_dev gate] x1 y1 x2 y2
foreach xc [list [expr {$x1 + 0.3}] [expr {($x1 + $x2) / 2}] [expr {$x2 - 0.3}]] {
    rect metal1 [expr {$xc-0.13}] [expr {$pbias_y - 0.16}] [expr {$xc+0.13}] $y2
    stack $xc $pbias_y metal3 h
}
foreach bar [concat [dict get $mirror_dev bbars] [dict get $pullup bbars]] {
    lassign $bar bx1 by1 bx2 by2
    rect metal2 [expr {min($bx1, $strap_x - 0.2)}] $by1 [expr {max($bx2, $strap_x + 0.2)}] $by2
}
rect metal2 [expr {$strap_x - 0.2}] [expr {$pbias_y - 0.2}] [expr {$strap_x + 0.2}] [expr {[lindex $mirror_bars end] + 0.13}]
via2 $strap_x $pbias_y v

# pull-up gate down to the en line
lassign [dict get $pullup gate] x1 y1 x2 y2
set en_up [expr {($x1 + $x2) / 2}]
set en_turn [expr {$a1_y - 0.2}]
rect metal1 [expr {$en_up-0.13}] [expr {$en_turn-0.16}] [expr {$en_up+0.13}] $y2
stack $en_up $en_turn metal3
wire metal3 0.4 $en_up $en_y $en_up $en_turn
via2 $en_up $en_y h
wire metal2 0.3 [lindex $en_xs 0] $en_y $en_up $en_y

# ------------------------------------------------------------------------------
# Degeneration, right of the pull-up
# ------------------------------------------------------------------------------

# Sources up to the rail, gate bar down onto the array's top tap (vss), drains
# on metal2 over to the mirror's source comb.
set x [expr {$row_right + 2.0}]
set degen_bar [expr {$y0 + 6.0}]
set degen_dev [mos p $x $y0 [expr {double($degen_w) / $degen_nf}] $degen_l $degen_nf bottom [list $degen_bar]]
lassign [dict get $degen_dev comb] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$vdd_y + 0.5}]

lassign [dict get $degen_dev gate] x1 y1 x2 y2
set gx [expr {($x1 + $x2) / 2}]
set array_tap_y [expr {$array_y + $rows * $unit_dy - 0.71}]
rect metal1 [expr {$gx - 0.115}] [expr {$array_tap_y + 0.09}] [expr {$gx + 0.115}] $y2

set degen_x [expr {[dict get $degen_dev x1] - 0.8}]
lassign [lindex [dict get $degen_dev bbars] 0] x1 y1 x2 y2
rect metal2 [expr {$degen_x - 0.13}] $y1 $x2 $y2
wire metal2 0.26 $degen_x $degen_bar $degen_x $comb_y
wire metal2 0.26 $degen_x $comb_y $drop_x $comb_y

set xt [expr {[dict get $degen_dev x2] + 0.7}]
vtap n [expr {$xt-0.205}] [expr {$xt+0.205}] [expr {$y0 + 0.3}] [expr {$y0 + $degen_w / $degen_nf - 0.3}]
rect metal1 [expr {$xt-0.115}] [expr {$y0 + 1.0}] [expr {$xt+0.115}] $vdd_y
rect nwell $row_right [expr {$a1_y + $rail/2}] [expr {$xt + 0.8}] [expr {$vdd_y + 1.5}]

# ------------------------------------------------------------------------------
# Starving-gate capacitors
# ------------------------------------------------------------------------------

# MIM squares in two columns right of the row, their bottom plates one metal3
# sheet on pbias, their top plates joined on metal4 and taken up to vdd.
set mim_gap    2.0
set mim_cols   2
set mim_rows   [expr {int(ceil(double($mim_count) / $mim_cols))}]
set mim_x      [expr {max($row_right, $pbias_x + 1.0) + 2.0}]
set mim_top    [expr {$vdd_y - 2.5}]
set mim_bottom [expr {$mim_top - $mim_rows * $mim_l - ($mim_rows - 1) * $mim_gap}]
set mim_right  [expr {$mim_x + $mim_cols * $mim_w + ($mim_cols - 1) * $mim_gap}]
rect metal3 [expr {$mim_x - 0.2}] [expr {$mim_bottom - 0.2}] [expr {$mim_right + 0.2}] [expr {$mim_top + 0.2}]
for {set k 0} {$k < $mim_count} {incr k} {
    set cx [expr {$mim_x + ($k % $mim_cols) * ($mim_w + $mim_gap)}]
    set cy [expr {$mim_top - ($k / $mim_cols + 1) * $mim_l - ($k / $mim_cols) * $mim_gap}]
    rect mimcap $cx $cy [expr {$cx + $mim_w}] [expr {$cy + $mim_l}]
    rect mimcapcontact [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $mim_w - 0.2}] [expr {$cy + $mim_l - 0.2}]
    rect metal4 [expr {$cx + 0.195}] [expr {$cy + 0.195}] [expr {$cx + $mim_w - 0.195}] [expr {$cy + $mim_l - 0.195}]
}
for {set c 0} {$c < $mim_cols - 1} {incr c} {
    set gx [expr {$mim_x + ($c + 1) * $mim_w + $c * $mim_gap}]
    rect metal4 [expr {$gx - 1.0}] [expr {$mim_bottom + 1.0}] [expr {$gx + $mim_gap + 1.0}] [expr {$mim_top - 1.0}]
}
for {set r 0} {$r < $mim_rows - 1} {incr r} {
    set gy [expr {$mim_top - ($r + 1) * $mim_l - $r * $mim_gap}]
    rect metal4 [expr {$mim_x + 1.0}] [expr {$gy - $mim_gap - 1.0}] [expr {$mim_right - 1.0}] [expr {$gy + 1.0}]
}
wire metal3 0.5 $top_right $pbias_y $mim_x $pbias_y

# top plates to the vdd rail, above the sheet
rect metal1 $row_right [expr {$vdd_y - 0.5}] [expr {$mim_right - 1.0}] [expr {$vdd_y + 0.5}]
set xs [expr {$mim_x + 2.0}]
while {$xs < $mim_right - 2.0} {
    stack $xs $vdd_y metal4 h
    rect metal4 [expr {$xs - 0.5}] [expr {$mim_top - 1.0}] [expr {$xs + 0.5}] $vdd_y
    set xs [expr {$xs + 10.0}]
}

# ------------------------------------------------------------------------------
# DAC ports
# ------------------------------------------------------------------------------

foreach net {c0 c1 c2 c3 c4 en_b} {label_port $net metal2 {*}$pad($net)}
label_port en    metal2 [lindex $en_xs 0] $en_y
label_port ibias metal2 $ibias_x [expr {$bus_bottom - 0.6}]
label_port pbias metal3 $pbias_x $pbias_line_y
label_port vdd   metal1 $row_right $vdd_y
label_port vss   metal1 $spine_left $array_y

select top cell
save dac

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

load core -silent
select top cell
edit
box 0um 0um 0um 0um
getcell ring child 0 0 parent 0 0
box 0um 0um 0um 0um
getcell dac child 0 0 parent 0 0

# vss: the ring's rail on to the array's spine
wire metal2 $rail [expr {$right - 1.0}] $vss_y $spine_left $vss_y
via1 $spine_left $vss_y v

# en_b: the ring's reset line on to the clamp pad, over the en line on metal3
set eb_y [dict get $line_y en_b]
lassign $pad(en_b) ebx eby
wire metal2 0.3 [expr {[lindex $line_x(en_b) end]}] $eb_y $ebx $eb_y
via2 $ebx $eb_y h
wire metal3 0.4 $ebx $eb_y $ebx $eby
via2 $ebx $eby v

foreach net {p1 n1 p2 n2} {
    label_port $net metal3 [expr {[lindex [lsort -real $reach($net)] 0]}] [dict get $node_track $net]
}
label_port vdd       metal1 0 $vdd_y
label_port vss       metal2 $left $vss_y
label_port vr        metal2 $left $vr_y
label_port en_b      metal2 -16.0 [dict get $line_y en_b]
label_port ring_en   metal2 [expr {$x_vdd_strap + 0.5}] -2.0
label_port ring_en_b metal2 {*}$input_pad(ring_en_b)
foreach net {c0 c1 c2 c3 c4} {label_port $net metal2 {*}$pad($net)}
label_port en        metal2 [lindex $en_xs 0] $en_y
label_port ibias     metal2 $ibias_x [expr {$bus_bottom - 0.6}]

select top cell
save core

# the generator's resistor cell is not saved with its parent
writeall force
quit -noprompt
