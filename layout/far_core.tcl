# ============================================================================
# far_core.tcl               far_core drawn from the kit's generators
# ============================================================================

set out build/layout

# ---- devices: one line a group, its unit's size (um), units, D G S -----------
# Every device is cut into units of one generator cell. Units of a group are
# separate instances, joined in parallel (or in series where the schematic has
# them so); a MIM's terminals are top and bottom plate.
#       device  type   w     l     n    D      G      S
set device_table {
        SA1     nlvt   1     3.5   1    DA     XG     SA1
        SA2     nlvt   1     3.5   1    SA1    XG     S
        SB1     nlvt   1     3.5   1    DB     YG     SB1
        SB2     nlvt   1     3.5   1    SB1    YG     S
        ST      n      7.4   1     2    S      IBN    VSS

        PIA     p      1     1     4    DA     GPA    VDD
        POA     p      1     1     4    GOA    GPA    VDD
        CCA     mim    7     7     1    DA     VSS    -
        FA      nlvt   2     1     1    VDD    DA     GPA
        FSA     n      5     1     1    GPA    IBN    VSS
        OUTA    nlvt   1     6     1    GOA    GOA    VSS
        OA      nlvt   1     6     1    IO_A   IO_A   VSS
        G1A     nlvt   5     1     2    PDA    GOA    C1A
        M1A     nlvt   5     1     2    MA     MA     C1A
        G2A     nlvt   5     1     2    PDA    IO_A   C2A
        M2A     nlvt   5     1     2    MA     MA     C2A
        C1A     n      6.5   2     2    C1A    IBN    VSS
        C2A     n      6.5   2     2    C2A    IBN    VSS
        PDA     p      4     8     2    PDA    PDA    VDD
        PMA     p      4     8     2    MA     PDA    VDD
        TA      nlvt   1     6     4    DTA    MA     VSS

        PIB     p      1     1     4    DB     GPB    VDD
        POB     p      1     1     4    GOB    GPB    VDD
        CCB     mim    7     7     1    DB     VSS    -
        FB      nlvt   2     1     1    VDD    DB     GPB
        FSB     n      5     1     1    GPB    IBN    VSS
        OUTB    nlvt   1     6     1    GOB    GOB    VSS
        OB      nlvt   1     6     1    IO_B   IO_B   VSS
        G1B     nlvt   5     1     2    PDB    GOB    C1B
        M1B     nlvt   5     1     2    MB     MB     C1B
        G2B     nlvt   5     1     2    PDB    IO_B   C2B
        M2B     nlvt   5     1     2    MB     MB     C2B
        C1B     n      6.5   2     2    C1B    IBN    VSS
        C2B     n      6.5   2     2    C2B    IBN    VSS
        PDB     p      4     8     2    PDB    PDB    VDD
        PMB     p      4     8     2    MB     PDB    VDD
        TB      nlvt   1     6     4    DTB    MB     VSS

        NXB     nlvt   1     6     1    DTA    GOB    VSS
        CX      nlvt   4     1     1    XO     VCN    DTA
        NYA     nlvt   1     6     1    DTB    GOA    VSS
        CY      nlvt   4     1     1    YO     VCN    DTB
        PA      nlvt   1     6     4    SPP    MA     VSS
        PB      nlvt   1     6     1    SPP    GOB    VSS
        CP      nlvt   4     1     1    PP     VCN    SPP
        QB      nlvt   1     6     4    SQQ    MB     VSS
        QA      nlvt   1     6     1    SQQ    GOA    VSS
        CQ      nlvt   4     1     1    QQ     VCN    SQQ
        MPP     p      4     2     4    PPM    PP     VDD
        MPPC    p      4     1     4    PP     VCP    PPM
        MPY     p      4     2     4    PYM    PP     VDD
        MPYC    p      4     1     4    YO     VCP    PYM
        MPQ     p      4     2     4    QQM    QQ     VDD
        MPQC    p      4     1     4    QQ     VCP    QQM
        MPX     p      4     2     4    PXM    QQ     VDD
        MPXC    p      4     1     4    XO     VCP    PXM

        NB      n      5     1     2    IBN    IBN    VSS
        NVP     n      5     1     1    VCP    IBN    VSS
        PVP     p      1     8     1    VCP    VCP    VDD
        PVN     p      1     8     1    VCN    VCP    VDD
        NVN     n      0.5   13    1    VCN    VCN    VSS
}

# ---- rows, south to north: channel side, then segments -----------------------
# A row holds segments of units, each in its own well and guard ring; terminals
# rise on metal2 to the row's channel of metal3 tracks, one a net, and nets that
# leave the row meet on metal4 spines that stand near their terminals.
# A segment is a well, its units flat or turned, and the units west to east; "-"
# is a dummy of the next unit's kind with every terminal on the segment's body net.
# Turned units stand with their drain toward the channel and their source strapped
# to the ring, so every source of a turned segment is its body net.
set row_table {
    bias   n  {sub   flat   {- ST NB NVP NB ST - CX CY CP CQ - NVN -}
               nwell flat   {- MPPC MPYC MPPC MPYC MPYC MPPC MPYC MPPC - MPQC MPXC MPQC MPXC MPXC MPQC MPXC MPQC -}}
    tl0    s  {sub   turned {- QB TB PA TA OA OUTA NYA PB TA PA TB QB -}}
    tl1    n  {sub   turned {- QB TB PA TA QA NXB OUTB OB TA PA TB QB -}}
    avg    s  {sub   flat   {- C1A C2A C2A C1A - G2A G1A M1A M2A M2A M1A G1A G2A -
                             G2B G1B M1B M2B M2B M1B G1B G2B - C1B C2B C2B C1B -}}
    pmir   n  {nwell turned {- PDA PMA PMA PDA - PIA POA POA PIA PIA POA POA PIA - PVP PVN - PIB POB POB PIB PIB POB POB PIB - PDB PMB PMB PDB -}}
    sq     s  {sub   flat   {- FSA FA -}
               none  flat   {CCA}
               iso   flat   {- SA1 SB2 SB1 SA2 -}
               none  flat   {CCB}
               sub   flat   {- FB FSB -}}
    ppass  n  {nwell turned {- MPP MPY MPP MPY MPY MPP MPY MPP - MPQ MPX MPQ MPX MPX MPQ MPX MPQ -}}
}

set ports {XG YG XO YO IO_A IO_B IBN VDD VSS}

# nets whose capacitance, and coupling, cost the core phase margin on 1 pF
set critical {DA DB GOA GOB MA MB GPA GPB PDA PDB}

# ---- drawing rules (um) ------------------------------------------------------
set gap        0.40     ;# diffusion to diffusion between flat units
set gap_turned 0.60     ;# turned units: their gate and drain risers run side by side
set ring_in    0.70     ;# unit edge to guard ring centreline
set seg_gap    1.50     ;# between segments' outer edges
set row_gap    0.50     ;# between a channel and the next row
set well_gap   1.50     ;# between two rows' wells (n-well spacing 1.27)
set iso_gap    4.10     ;# from a deep n-well's row (its edge 0.45 inside: 4.5 to n-well)
set pitch      0.65     ;# metal3 tracks, metal4 spines: 0.3 apart
set wtrack     0.35     ;# covers a via2 or via3 pad
set wvert      0.28     ;# metal2 riser
set mim_clear  1.50     ;# capm to foreign metal3 needs 1.34
# a well's outer edge beyond its ring's centreline
set well_grow {sub 0.3 nwell 0.45 iso 2.45 none 0}

# ---- geometry helpers --------------------------------------------------------
proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}
proc setbox {x1 y1 x2 y2} {box values [um $x1] [um $y1] [um $x2] [um $y2]}
proc rect {layer x1 y1 x2 y2} {setbox $x1 $y1 $x2 $y2; paint $layer}

# a via centred at x y: 1 (m1-m2), 2 (m2-m3), 3 (m3-m4). The centre goes on the
# grid first: a contact centre may lie on a half step, and a via a step short
# is refused by the kit's procedure with only a message.
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {[box width] < round(2 * $h * 200) || [box height] < round(2 * $h * 200)} {
        error "via$n at $x $y is short of [expr {2 * $h}] um"
    }
    sky130::via${n}_draw
}

# a tap ring on the centreline box, with metal1 over it
proc tap_ring {type x1 y1 x2 y2} {
    tech unlock *
    setbox $x1 $y1 $x2 $y2
    if {$type eq "p"} {sky130::guard_ring_draw psc psd} else {sky130::guard_ring_draw nsc nsd}
    tech revert
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
        }
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
}

# ---- unit cells --------------------------------------------------------------
# Each unit is generated twice, gate contact north (n) and south (s); its
# contacts and extent are read back from the saved cell.
proc read_cell {path} {
    set scale 0.01
    set geometry [dict create]
    set layer ""
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend geometry $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                                              [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $f
    return $geometry
}

proc centre {r} {return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] \
                              [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]}

proc make_unit {kind side} {
    global out
    lassign [split $kind /] type w l
    set device sky130_fd_pr__[dict get {nlvt nfet_01v8_lvt n nfet_01v8 p pfet_01v8 mim cap_mim_m3_1} $type]
    if {$type eq "mim"} {
        set cell [magic::gencell_makecell sky130::$device w $w l $l]
    } else {
        set top [expr {$side eq "n"}]
        set cell [magic::gencell_makecell sky130::$device w $w l $l nf 1 guard 0 \
                      topc $top botc [expr {1 - $top}]]
    }
    cellname filepath $cell $out
    writeall force $cell
    set geometry [read_cell $out/$cell.mag]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $geometry {
        if {$layer in {checkpaint nwell properties}} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    if {[dict exists $geometry mimcapcontact]} {
        set terms [list [centre [lindex [dict get $geometry mimcapcontact] 0]] \
                        [centre [lindex [dict get $geometry via3] 0]]]
        set yc [lindex $terms 0 1]
    } else {
        set diff [lsort -real -index 0 [concat {*}[lmap t {ndiffc pdiffc} {
            expr {[dict exists $geometry $t] ? [dict get $geometry $t] : {}}}]]]
        set drain [centre [lindex $diff 0]]
        set source [centre [lindex $diff end]]
        set terms [list $drain [centre [lindex [dict get $geometry polycont] 0]] $source]
        set yc [lindex $drain 1]
    }
    return [dict create cell $cell x1 $x1 y1 $y1 x2 $x2 y2 $y2 yc $yc terms $terms]
}

# ---- tables into dictionaries ------------------------------------------------
set devices [dict create]
foreach {name type w l n d g s} $device_table {
    set kind $type/$w/$l
    dict set devices $name [dict create kind $kind n $n nets [expr {$s eq "-" ? [list $d $g] : [list $d $g $s]}]]
}

# rows of segments of units {device kind nets}; each device's unit count is checked
set rows {}
set placed [dict create]
foreach {row side segments} $row_table {
    set segs {}
    foreach {well form pattern} $segments {
        set body [dict get {sub VSS nwell VDD iso S none VSS} $well]
        set entries {}
        for {set i 0} {$i < [llength $pattern]} {incr i} {
            set name [lindex $pattern $i]
            if {$name eq "-"} {
                set next [lsearch -not -exact -start $i $pattern -]
                if {$next < 0} {set next [lsearch -not -exact $pattern -]}
                lappend entries [list - [dict get $devices [lindex $pattern $next] kind] [list $body $body $body]]
            } else {
                dict incr placed $name
                lappend entries [list $name [dict get $devices $name kind] [dict get $devices $name nets]]
            }
        }
        lappend segs [dict create well $well form $form body $body entries $entries]
    }
    lappend rows [dict create name $row side $side segments $segs]
}
dict for {name device} $devices {
    set n [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$n != [dict get $device n]} {error "$name: $n units placed, [dict get $device n] in the table"}
}

set cells [dict create]
foreach row $rows {
    foreach seg [dict get $row segments] {
        foreach entry [dict get $seg entries] {
            set side [expr {[dict get $seg form] eq "turned" ? "n" : [dict get $row side]}]
            set key [lindex $entry 1]/$side
            if {![dict exists $cells $key]} {dict set cells $key [make_unit [lindex $entry 1] $side]}
        }
    }
}

# ---- segments: units and rings -----------------------------------------------
load far_core

# a unit turned clockwise by 90 (drain north) or 270 degrees (drain south)
proc turn_point {orient x y} {
    return [expr {$orient == 90 ? [list $y [expr {-$x}]] : [list [expr {-$y}] $x]}]
}
proc turn_unit {unit orient} {
    lassign [turn_point $orient [dict get $unit x1] [dict get $unit y1]] p1 q1
    lassign [turn_point $orient [dict get $unit x2] [dict get $unit y2]] p2 q2
    set terms [lmap t [dict get $unit terms] {turn_point $orient {*}$t}]
    return [dict create cell [dict get $unit cell] orient $orient terms $terms yc 0.0 \
                x1 [expr {min($p1, $p2)}] y1 [expr {min($q1, $q2)}] x2 [expr {max($p1, $p2)}] y2 [expr {max($q1, $q2)}]]
}

# units west to east from x0, diffusion centres on the row's axis (y = 0); returns
# the units {unit x y nets}, the ring's centreline and the outer edge
proc lay_segment {seg side x0} {
    global cells gap gap_turned ring_in well_grow mim_clear
    set well [dict get $seg well]
    set grow [dict get $well_grow $well]
    set margin [expr {$well eq "none" ? 0.0 : $ring_in + $grow}]
    set pitch_gap [expr {$well eq "none" ? $mim_clear : ([dict get $seg form] eq "turned" ? $gap_turned : $gap)}]
    set x [expr {$x0 + $margin}]
    set placed {}
    set y1 1e9; set y2 -1e9
    foreach entry [dict get $seg entries] {
        lassign $entry name kind nets
        if {[dict get $seg form] eq "turned"} {
            set unit [turn_unit [dict get $cells $kind/n] [expr {$side eq "n" ? 90 : 270}]]
        } else {
            set unit [dict get $cells $kind/$side]
        }
        set ox [expr {$x - [dict get $unit x1]}]
        set oy [expr {-[dict get $unit yc]}]
        lappend placed [list $unit $ox $oy $nets]
        set y1 [expr {min($y1, $oy + [dict get $unit y1])}]
        set y2 [expr {max($y2, $oy + [dict get $unit y2])}]
        set x [expr {$ox + [dict get $unit x2] + $pitch_gap}]
    }
    set x [expr {$x - $pitch_gap}]
    if {$well eq "none"} {
        set ring [list [expr {$x0 + $margin}] $y1 $x $y2]
        set outer [list $x0 [expr {$y1 - $mim_clear}] $x [expr {$y2 + $mim_clear}]]
    } else {
        set ring [list [expr {$x0 + $grow}] [expr {$y1 - $ring_in}] [expr {$x + $ring_in}] [expr {$y2 + $ring_in}]]
        set outer [list $x0 [expr {$y1 - $margin}] [expr {$x + $margin}] [expr {$y2 + $margin}]]
    }
    return [list $placed $ring $outer]
}

# a segment's ring terminals {net x y layer} about an axis at y0
proc ring_terms {seg side ring y0} {
    lassign $ring a b c d
    set north [expr {$side eq "n"}]
    set well [dict get $seg well]
    if {$well eq "none"} {return {}}
    set terms [list [list [dict get $seg body] [expr {$a + 0.3}] [expr {$y0 + ($north ? $d : $b)}] m1]]
    if {$well eq "iso"} {
        lappend terms [list VDD [expr {$a - 1.3}] [expr {$y0 + ($north ? $d + 1.6 : $b - 1.6)}] m1]
    }
    return $terms
}

# paints a segment's wells and rings about an axis at y0
proc draw_rings {seg ring y0} {
    lassign $ring a b c d
    set b [expr {$b + $y0}]; set d [expr {$d + $y0}]
    set well [dict get $seg well]
    if {$well eq "none"} return
    tap_ring [expr {$well eq "nwell" ? "n" : "p"}] $a $b $c $d
    if {$well eq "nwell"} {
        rect nwell [expr {$a - 0.45}] [expr {$b - 0.45}] [expr {$c + 0.45}] [expr {$d + 0.45}]
    }
    if {$well eq "iso"} {
        # isolated p-well: deep n-well under an n-well ring tied to VDD
        rect dnwell [expr {$a - 2.0}] [expr {$b - 2.0}] [expr {$c + 2.0}] [expr {$d + 2.0}]
        rect nwell  [expr {$a - 2.45}] [expr {$b - 2.45}] [expr {$c + 2.45}] [expr {$d + 2.45}]
        setbox [expr {$a - 0.9}] [expr {$b - 0.9}] [expr {$c + 0.9}] [expr {$d + 0.9}]
        erase nwell
        paint pwell
        tap_ring n [expr {$a - 1.6}] [expr {$b - 1.6}] [expr {$c + 1.6}] [expr {$d + 1.6}]
    }
}

# ---- pass 1: each row's segments, extent and nets; rows centred on one axis ---
proc lay_row {row x} {
    global seg_gap
    set laid {}
    foreach seg [dict get $row segments] {
        lassign [lay_segment $seg [dict get $row side] $x] placed ring outer
        lappend laid [list $seg $placed $ring $outer]
        set x [expr {[lindex $outer 2] + $seg_gap}]
    }
    return [list $laid [expr {$x - $seg_gap}]]
}
set widest 0.0
foreach row $rows {set widest [expr {max($widest, [lindex [lay_row $row 0.0] 1])}]}

set layout {}
foreach row $rows {
    set laid [lindex [lay_row $row [expr {($widest - [lindex [lay_row $row 0.0] 1]) / 2}]] 0]
    set nets {}
    set oy1 1e9; set oy2 -1e9
    foreach l $laid {
        lassign $l seg placed ring outer
        set oy1 [expr {min($oy1, [lindex $outer 1])}]
        set oy2 [expr {max($oy2, [lindex $outer 3])}]
        foreach p $placed {foreach net [lindex $p 3] {if {$net ni $nets} {lappend nets $net}}}
        set ties [list [dict get $seg body]]
        if {[dict get $seg well] eq "iso"} {lappend ties VDD}
        if {[dict get $seg well] ne "none"} {foreach net $ties {if {$net ni $nets} {lappend nets $net}}}
    }
    dict set row laid $laid
    dict set row nets $nets
    dict set row outer [list $oy1 $oy2]
    lappend layout $row
}

# ---- pass 2: rows stacked south to north, their tracks and terminals ---------
set y 0.0
set last ""
set stacked {}
set obstacles {}
foreach row $layout {
    set side [dict get $row side]
    set nets [dict get $row nets]
    lassign [dict get $row outer] oy1 oy2
    set wells [lmap l [dict get $row laid] {dict get [lindex $l 0] well}]
    # two rows' units face each other: keep their wells apart
    if {$side eq "n" && $last ne ""} {
        set y [expr {$y - $row_gap + ("iso" in [concat $wells $last] ? $iso_gap : $well_gap)}]
    }
    set last [expr {$side eq "s" ? $wells : ""}]
    # critical nets nearest the row, so that their risers are short
    set nets [concat [lmap n $nets {expr {$n in $critical ? $n : [continue]}}] \
                     [lmap n $nets {expr {$n in $critical ? [continue] : $n}}]]
    set channel [expr {[llength $nets] * $pitch}]
    if {$side eq "n"} {
        set axis [expr {$y - $oy1}]
        set t0 [expr {$axis + $oy2 + 0.3}]
        set y [expr {$t0 + $channel + $row_gap}]
    } else {
        set t0 [expr {$y + 0.2}]
        set axis [expr {$t0 + $channel + 0.1 - $oy1}]
        set y [expr {$axis + $oy2 + $row_gap}]
    }
    set ty [dict create]
    set k 0
    foreach net $nets {
        dict set ty $net [expr {$side eq "n" ? $t0 + $k * $pitch : $t0 + $channel - ($k + 1) * $pitch}]
        incr k
    }

    # terminals {net x y layer}; a MIM's metal4 is in the spines' way
    set terms {}
    foreach l [dict get $row laid] {
        lassign $l seg placed ring
        lappend terms {*}[ring_terms $seg $side $ring $axis]
        foreach p $placed {
            lassign $p unit ox oy nets_of
            foreach t [dict get $unit terms] net $nets_of role [lrange {D G S} 0 [llength $nets_of]-1] {
                lassign $t tx tyu
                set mim [expr {[llength $nets_of] == 2}]
                set term [list $net [expr {$ox + $tx}] [expr {$axis + $oy + $tyu}] [expr {$mim ? "m4" : "m1"}]]
                if {[dict get $seg form] eq "turned" && $role eq "S"} {
                    # source strapped on metal1 to the ring, which is its body net
                    if {$net ne [dict get $seg body]} {error "[dict get $row name]: a turned unit's source must be [dict get $seg body]"}
                    lassign $ring a b c d
                    set term [list $net [lindex $term 1] [lindex $term 2] strap [expr {$axis + ($side eq "n" ? $b : $d)}]]
                }
                lappend terms $term
                if {$mim} {
                    lappend obstacles [list [expr {$ox + [dict get $unit x1]}] [expr {$axis + $oy + [dict get $unit y1]}] \
                                            [expr {$ox + [dict get $unit x2]}] [expr {$axis + $oy + [dict get $unit y2]}]]
                    set ends [lsort -real [list [lindex $term 2] [dict get $ty $net]]]
                    lappend obstacles [list [lindex $term 1] [lindex $ends 0] [lindex $term 1] [lindex $ends 1]]
                }
            }
        }
    }
    dict set row axis $axis
    dict set row ty $ty
    dict set row terms $terms
    lappend stacked $row
}

# ---- spines: a metal4 line for each net that more than one row or a port uses ---
# Each stands on the free grid slot nearest the median of its net's terminals, so
# that tracks stay short; slots clear other spines and the MIMs by a pitch.
set uses [dict create]
set xs_of [dict create]
set ys_of [dict create]
foreach row $stacked {
    foreach net [dict get $row nets] {
        dict lappend uses $net [dict get $row name]
        dict lappend ys_of $net [dict get [dict get $row ty] $net]
    }
    foreach t [dict get $row terms] {
        if {[lindex $t 3] ne "strap"} {dict lappend xs_of [lindex $t 0] [lindex $t 1]}
    }
}
set spines {}
dict for {net users} $uses {
    if {[llength $users] > 1 || $net in $ports} {lappend spines [list $net [llength [dict get $xs_of $net]]]}
}
set taken $obstacles
set spine_x [dict create]
foreach s [lsort -integer -decreasing -index 1 $spines] {
    set net [lindex $s 0]
    set xs [lsort -real [dict get $xs_of $net]]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch)}]
    set y1 [expr {[tcl::mathfunc::min {*}[dict get $ys_of $net]] - 0.2}]
    set y2 [expr {max([tcl::mathfunc::max {*}[dict get $ys_of $net]], $y1 + 2.0) + 0.2}]
    for {set step 0} {1} {incr step} {
        set slot [expr {($target + (($step % 2) ? ($step + 1) / 2 : -$step / 2)) * $pitch}]
        set free 1
        foreach o $taken {
            lassign $o a b c d
            if {$slot > $a - $pitch && $slot < $c + $pitch && $y2 > $b - $pitch && $y1 < $d + $pitch} {set free 0; break}
        }
        if {$free} break
    }
    dict set spine_x $net $slot
    lappend taken [list $slot $y1 $slot $y2]
}

# ---- draw: units, rings, risers, tracks, spines ------------------------------
foreach row $stacked {
    set axis [dict get $row axis]
    set ty [dict get $row ty]
    foreach l [dict get $row laid] {
        lassign $l seg placed ring
        draw_rings $seg $ring $axis
        foreach p $placed {
            lassign $p unit ox oy
            set orient [expr {[dict exists $unit orient] ? [dict get $unit orient] : 0}]
            getcell [dict get $unit cell] $orient child 0 0 parent [um $ox] [um [expr {$axis + $oy}]]
        }
    }

    # terminals rise to their tracks: metal2 from metal1, metal4 from a MIM
    set span [dict create]
    foreach t [dict get $row terms] {
        lassign $t net tx tyy layer yring
        set yt [dict get $ty $net]
        if {$layer eq "strap"} {
            rect m1 [expr {$tx - 0.115}] [expr {min($tyy, $yring)}] [expr {$tx + 0.115}] [expr {max($tyy, $yring)}]
            continue
        }
        if {$layer eq "m1"} {
            via 1 $tx $tyy
            rect m2 [expr {$tx - $wvert / 2}] [expr {min($tyy, $yt)}] [expr {$tx + $wvert / 2}] [expr {max($tyy, $yt)}]
            via 2 $tx $yt
        } else {
            rect m4 [expr {$tx - $wtrack / 2}] [expr {min($tyy, $yt)}] [expr {$tx + $wtrack / 2}] [expr {max($tyy, $yt)}]
            via 3 $tx $yt
        }
        dict lappend span $net $tx
    }
    foreach net [dict get $row nets] {
        set xs [dict get $span $net]
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
            via 3 [dict get $spine_x $net] [dict get $ty $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x1 [expr {[dict get $ty $net] - $wtrack / 2}] $x2 [expr {[dict get $ty $net] + $wtrack / 2}]
    }
}

# spines, each port labelled at its north end
dict for {net xs} $spine_x {
    set ys [dict get $ys_of $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 2.0)}]
    rect m4 [expr {$xs - $wtrack / 2}] [expr {$y1 - 0.2}] [expr {$xs + $wtrack / 2}] [expr {$y2 + 0.2}]
    if {$net in $ports} {
        setbox [expr {$xs - $wtrack / 2}] [expr {$y2 - 0.6}] [expr {$xs + $wtrack / 2}] [expr {$y2 + 0.2}]
        label $net c metal4
        port make
    }
}

# ---- write -------------------------------------------------------------------
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "far_core: %.2f x %.2f um" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}]]
gds write $out/far_core.gds
quit -noprompt
