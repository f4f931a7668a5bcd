# ==============================================================================
# amp.tcl                   amplifier and CMFB layout in Magic
# ==============================================================================

load amp -silent
drc off

# side of the MIM square, four to each Cc
set cc_unit 19

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# A row lists its left half from the outer edge to the axis, then the devices
# that sit on the axis (partner "-"). The right half is the left half mirrored,
# each unit replaced by its partner with the nets of the other side. Sizes are
# the generator's: w is the width of one finger. Nets are {even gate odd}, the
# even diffusion columns counted from the left of an unmirrored unit.

set rows {
    {n VSS
        {MRIP  MRIN  nfet_01v8      1    0.15 1 {VCMI PHR  INP}}
        {MPBN  MPBP  nfet_01v8      0.42 0.15 1 {VCMI PD   RBN}}
        {MR3N  MR3P  nfet_01v8      0.42 0.15 1 {VCMI PCR  RBN}}
        {MR4N  MR4P  nfet_01v8      0.42 0.15 1 {CMS  PHA  RBN}}
        {MPRNN MPRNP nfet_01v8_lvt  0.42 0.15 1 {VCM  PD   RAN}}
        {MR1NN MR1NP nfet_01v8_lvt  0.42 0.15 1 {VCM  PCR  RAN}}
        {MR2NN MR2NP nfet_01v8_lvt  0.42 0.15 1 {SENN PHA  RAN}}
        {MPONN MPONP nfet_01v8_lvt  1    0.15 1 {VCM  PD   SENN}}
        {MRON  -     nfet_01v8_lvt  4    0.15 1 {OUTP PHR  OUTN}}
        {MPS   -     nfet_01v8      0.42 0.15 1 {VCMI PD   CMS}}
        {MRO1  -     nfet_01v8_lvt  1    0.15 1 {O1P  PHR  O1N}}}
    {n VSS
        {MB1   MB2   nfet_01v8      4    15   2 {VSS  IBOTA IBOTA} {VSS IBOTA VBP}}
        {ME3   ME4   nfet_01v8      4    2.5  2 {VSS  CMC  CMC}     {VSS EREF EREF}}
        {MPD1  MPD4  nfet_01v8      0.42 0.15 1 {VSS  PD   IBOTA}   {VSS PD VBNC}}
        {MPC   MPE   nfet_01v8      0.42 0.15 1 {VSS  PD   CMC}     {VSS PD EREF}}
        {MB4   -     nfet_01v8      1.6  15   1 {VSS  IBOTA VBPC}}
        {MB8   -     nfet_01v8      2.2  0.5  1 {BNM  VBNC VBNC}}
        {MB9   -     nfet_01v8      0.42 7    1 {VSS  VBNC BNM}}}
    {n VSS
        {MPD6  MPD5  nfet_01v8      0.42 0.15 1 {VSS  PD   O1N}}
        {M12   M11   nfet_01v8      4    2    1 {VSS  O1N  OUTN}}
        {M5    M6    nfet_01v8      4    0.5  4 {XN   VBNC O1N}}}
    {n VSS
        {M3C   M4C   nfet_01v8      4.4  2.5  1 {VSS  CMC  XN}}
        {M4C   M3C   nfet_01v8      4.4  2.5  1 {VSS  CMC  XP}}
        {M3C   M4C   nfet_01v8      4.4  2.5  1 {VSS  CMC  XN}}
        {M4C   M3C   nfet_01v8      4.4  2.5  1 {VSS  CMC  XP}}
        {M3C   M4C   nfet_01v8      4.4  2.5  1 {VSS  CMC  XN}}
        {M3    M4    nfet_01v8      8.5  15   1 {VSS  IBOTA XN}}
        {M4    M3    nfet_01v8      8.5  15   1 {VSS  IBOTA XP}}}
    {p ETAIL
        {ME1   ME2   pfet_01v8_lvt  4    1    1 {ETAIL CMS CMC} {ETAIL VCMI EREF}}}
    {p TAIL
        {MDUM  MDUM  pfet_01v8_lvt  5    1    1 {TAIL TAIL TAIL}}
        {M1    M2    pfet_01v8_lvt  5    1    2 {TAIL INP  XN}}
        {M2    M1    pfet_01v8_lvt  5    1    2 {TAIL INN  XP}}
        {M2    M1    pfet_01v8_lvt  5    1    2 {TAIL INN  XP}}
        {M1    M2    pfet_01v8_lvt  5    1    2 {TAIL INP  XN}}}
    {p VDD
        {MR1PN MR1PP pfet_01v8_lvt  0.42 0.35 1 {VCM  PCRB RAN}}
        {MR2PN MR2PP pfet_01v8_lvt  0.42 0.35 1 {SENN PHAB RAN}}
        {MPRPN MPRPP pfet_01v8_lvt  0.42 0.35 1 {VCM  PDB  RAN}}
        {MPOPN MPOPP pfet_01v8_lvt  1    0.35 1 {VCM  PDB  SENN}}
        {MPD2  MPD3  pfet_01v8      0.42 0.15 1 {VDD  PDB  VBP} {VDD PDB VBPC}}
        {MB3   -     pfet_01v8      5    2.5  2 {VDD  VBP  VBP}}
        {MB7   -     pfet_01v8      2.5  2.5  1 {VDD  VBP  VBNC}}
        {ME0   -     pfet_01v8      5.5  2.5  1 {VDD  VBP  ETAIL}}
        {MB5   -     pfet_01v8_lvt  0.42 5    1 {VDD  VBPC BPM}}
        {MB6   -     pfet_01v8_lvt  0.5  1    1 {BPM  VBPC VBPC}}
        {MROP  -     pfet_01v8_lvt  4    0.35 1 {OUTP PHRB OUTN}}
        {Mt    -     pfet_01v8      5    2.5  6 {VDD  VBP  TAIL}}}
    {p VDD
        {M14   M13   pfet_01v8      4.4  2.5  5 {VDD  VBP  OUTN}}
        {M7    M8    pfet_01v8      5    2.5  1 {VDD  VBP  YN}}
        {M8    M7    pfet_01v8      5    2.5  1 {VDD  VBP  YP}}
        {M7    M8    pfet_01v8      5    2.5  1 {VDD  VBP  YN}}
        {M9    M10   pfet_01v8_lvt  4    1    1 {YN   VBPC O1N}}}
    {cap
        {CSN   CSP   5.5  1 {CMS SENN}}
        {CRN   CRP   3.9  1 {RBN RAN}}
        {CcN   CcP   $cc_unit 2 {XN OUTN}}
        {CoN   CoP   17   1 {O1N VSS}}}
}

# nets of the left half and their mirror images
set halves {INP INN  OUTN OUTP  SENN SENP  XN XP  O1N O1P  YN YP  RAN RAP  RBN RBP}
foreach {left right} $halves {
    set side($left) $right
    set side($right) $left
}

# switched lines, kept off the CMFB's floating nodes
set phase_nets {PHR PHRB PHA PHAB PCR PCRB PD PDB}

set ports {INP INN OUTP OUTN SENP SENN VCMI VCM PHR PHRB PHA PHAB PCR PCRB PD PDB
           IBOTA VDD VSS}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc snapped {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half {tall 0}} {
    if {$tall == 0} {
        set tall $half
    }
    rect $layer [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
}

# metal stacks, metals first so that each via lands on its own pads
proc m1_to_m3 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via1 $x $y 0.13
    square via2 $x $y 0.14
}

proc m2_to_m3 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

# the M3 pad is drawn long in y so that it meets the M3 minimum area
proc m4_to_m2 {x y} {
    square metal4 $x $y 0.19
    square metal3 $x $y 0.19 0.33
    square metal2 $x $y 0.19
    square via3 $x $y 0.16
    square via2 $x $y 0.14
}

proc kit {type args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args
        set made($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $made($key)
}

proc place {cell name x y mirror} {
    set orient [expr {$mirror < 0 ? "h" : "0"}]
    set use [getcell $cell $orient child 0 0 parent [snapped $x]um [snapped $y]um]
    select cell $use
    identify $name
}

# ------------------------------------------------------------------------------
# Transistor units
# ------------------------------------------------------------------------------

# Offsets from a unit's origin, read off the kit generator with guard 0,
# topc 1 and botc 0: diffusion columns at a pitch of l + 0.29, the
# diffusion centred c below the origin, gate pads g above it.
proc mos_frame {type w l nf} {
    set pitch [expr {$l + 0.29}]
    set pmos  [string match pfet* $type]
    set c     [expr {$pmos ? -0.18 : -0.155}]
    set g     [expr {$pmos ? 0.205 : 0.16}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {($i - $nf / 2.0) * $pitch}]
    }
    set odd  [lindex $cols 1]
    set even [expr {min([lindex $cols 0], $odd - 0.7)}]
    set gate [expr {$odd + 0.7}]
    set gate_bottom [expr {$c + $w / 2.0 + $g}]
    set bar_bottom  [expr {$c - $w / 2.0 - 0.5}]
    return [dict create cols $cols c $c even $even odd $odd gate $gate \
        gate_bottom $gate_bottom bar_bottom $bar_bottom \
        left  [expr {min([lindex $cols 0] - 0.145, $even - 0.19)}] \
        right [expr {max([lindex $cols end] + 0.145, $gate + 0.19)}] \
        bottom [expr {$bar_bottom - 0.03}] top [expr {$gate_bottom + 0.35}]]
}

proc mos {name type w l nf nets x y s} {
    lassign $nets even_net gate_net odd_net
    place [kit $type w $w l $l nf $nf guard 0 topc 1 botc 0] $name $x $y 1
    set frame [mos_frame $type $w $l $nf]
    dict with frame {}
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set stubs {}

    # gate pads joined on M1
    set first [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0 - $half}]
    set last  [expr {max(([lindex $cols end-1] + [lindex $cols end]) / 2.0 + $half, $gate + 0.16)}]
    rect metal1 [expr {$x + $s * $first}] [expr {$y + $gate_bottom}] \
        [expr {$x + $s * $last}] [expr {$y + $gate_bottom + 0.23}]
    m1_to_m3 [expr {$x + $s * $gate}] [expr {$y + $gate_bottom + 0.16}]
    lappend stubs $gate_net [expr {$x + $s * $gate}] [expr {$y + $gate_bottom + 0.16}]

    # even columns down to a bar under the unit
    set column_bottom [expr {$c - $w / 2.0}]
    set last_even $even
    foreach {col -} $cols {
        rect metal1 [expr {$x + $s * ($col - 0.115)}] [expr {$y + $bar_bottom}] \
            [expr {$x + $s * ($col + 0.115)}] [expr {$y + $column_bottom}]
        set last_even $col
    }
    rect metal1 [expr {$x + $s * ($even - 0.16)}] [expr {$y + $bar_bottom}] \
        [expr {$x + $s * ($last_even + 0.115)}] [expr {$y + $bar_bottom + 0.32}]
    m1_to_m3 [expr {$x + $s * $even}] [expr {$y + $bar_bottom + 0.16}]
    lappend stubs $even_net [expr {$x + $s * $even}] [expr {$y + $bar_bottom + 0.16}]

    # odd columns joined on M2 across the middle
    set last_odd $odd
    foreach {- col} $cols {
        if {$col eq ""} {
            break
        }
        square metal1 [expr {$x + $s * $col}] [expr {$y + $c}] 0.13 0.16
        square via1 [expr {$x + $s * $col}] [expr {$y + $c}] 0.13
        set last_odd $col
    }
    rect metal2 [expr {$x + $s * ($odd - 0.16)}] [expr {$y + $c - 0.16}] \
        [expr {$x + $s * ($last_odd + 0.16)}] [expr {$y + $c + 0.16}]
    m2_to_m3 [expr {$x + $s * $odd}] [expr {$y + $c}]
    lappend stubs $odd_net [expr {$x + $s * $odd}] [expr {$y + $c}]
    return $stubs
}

# ------------------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------------------

# A kit MIM square of side w has its bottom plate on M3, w + 1.86 wide and
# w + 0.4 tall, its top plate on M4 centred 0.73 left of the origin and the
# bottom plate's M4 strip w/2 + 0.67 right of it. An n x n array is wired by
# M4 lines up each column, which end as the stubs of its top and bottom plate.
proc mim_frame {w n} {
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$w + 1.6}]
    set half_w  [expr {($n - 1) * $pitch_x / 2.0 + $w / 2.0 + 0.93}]
    set half_h  [expr {($n - 1) * $pitch_y / 2.0 + $w / 2.0 + 0.2}]
    return [dict create pitch_x $pitch_x pitch_y $pitch_y \
        left [expr {-$half_w}] right $half_w bottom [expr {-$half_h}] top $half_h]
}

proc mim {name w n nets x y s} {
    lassign $nets top_net bottom_net
    set frame [mim_frame $w $n]
    dict with frame {}
    set cell [kit cap_mim_m3_1 w $w l $w]
    set stubs {}
    for {set i 0} {$i < $n} {incr i} {
        set ux [expr {$x + $s * ($i - ($n - 1) / 2.0) * $pitch_x}]
        for {set j 0} {$j < $n} {incr j} {
            set uy [expr {$y + ($j - ($n - 1) / 2.0) * $pitch_y}]
            place $cell ${name}_[expr {$i * $n + $j + 1}] $ux $uy $s
        }
        set uy [expr {$y - ($n - 1) / 2.0 * $pitch_y}]
        lappend stubs $top_net [expr {$ux - $s * 0.73}] $uy
        lappend stubs $bottom_net [expr {$ux + $s * ($w / 2.0 + 0.67)}] $uy
    }
    return $stubs
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

# Tap diffusion, contacts and li around the centre line x1 y1 x2 y2. The
# contacts stop short of the corners, as in the kit's own rings, and the ties
# to M3 sit on both top corners.
proc ring {tap x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$a == $c} {
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        } else {
            rect $contact [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        }
    }
    foreach x [list $x1 $x2] {
        square viali $x $y2 0.085
        m1_to_m3 $x $y2
    }
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

# Each row sends every terminal up on its own M3 stub to an M2 track of the
# channel above it; tracks of one net meet on an M3 spine at the side.
proc mirrored {nets} {
    global side
    set out {}
    foreach net $nets {
        lappend out [expr {[info exists side($net)] ? $side($net) : $net}]
    }
    return $out
}

# The two nets of a pair must see the same neighbours, or the inputs take
# unequal charge from the clocks. A pair whose nets are mirror images and
# keep to their own half shares one track, the inputs lowest under a VSS
# track. Pairs that cross the axis nest around it in mirrored order, the
# inputs innermost. Shared nets lie between the two kinds.
proc channel_groups {stubs} {
    global side halves phase_nets

    # stub positions by net
    set order {}
    set xs [dict create]
    foreach {net sx -} $stubs {
        if {$net ni $order} {
            lappend order $net
        }
        dict lappend xs $net $sx
    }

    # shared nets, and pairs that keep to their half or cross the axis
    set lone {}
    set crossing {}
    set shared {}
    foreach net $order {
        if {![info exists side($net)] || ![dict exists $xs $side($net)]} {
            lappend shared [list $net]
            continue
        }
        set index [lsearch $halves $net]
        if {$index % 2} {
            continue
        }
        set left  [lsort -real [dict get $xs $net]]
        set right [lsort -real [lmap x [dict get $xs $side($net)] {expr {-$x}}]]
        set mirrored [expr {[llength $left] == [llength $right]}]
        foreach a $left b $right {
            if {$mirrored && abs($a - $b) > 0.02} {
                set mirrored 0
            }
        }
        if {$mirrored && [lindex $left end] < -0.5} {
            lappend lone [list $index $net $side($net)]
        } else {
            lappend crossing [list $index $net $side($net)]
        }
    }

    # bottom to top
    set groups {}
    foreach pair [lsort -integer -index 0 $lone] {
        lappend groups [lrange $pair 1 2]
        if {[lindex $pair 1] eq "INP" && {VSS} in $shared} {
            lappend groups {VSS}
        }
    }
    # The sense node comes next, beside the refresh pair that joins it in
    # phase A, then the quiet shared nets, then the phase lines, with one
    # quiet net kept between them and the pairs that cross the axis. A phase
    # line beside CMS or RBN and RBP puts its swing onto the sense
    # capacitors at every edge.
    set sense {}
    set quiet {}
    set phases {}
    foreach group $shared {
        if {$group in $groups} {
            continue
        }
        if {$group eq "CMS"} {
            lappend sense $group
        } elseif {$group in $phase_nets} {
            lappend phases $group
        } else {
            lappend quiet $group
        }
    }
    if {[llength $quiet] > 1} {
        set quiet [linsert [lrange $quiet 0 end-1] end {*}$phases [lindex $quiet end]]
    } else {
        set quiet [concat $quiet $phases]
    }
    lappend groups {*}$sense {*}$quiet
    set inner {}
    foreach pair [lsort -integer -index 0 -decreasing $crossing] {
        lassign $pair - left right
        lappend groups [list $left]
        set inner [linsert $inner 0 [list $right]]
    }
    return [concat $groups $inner]
}

# the channel that holds a track
proc channel_of {ty} {
    global channels
    foreach channel $channels {
        lassign $channel bottom top
        if {$ty > $bottom - 0.01 && $ty < $top + 0.01} {
            return $channel
        }
    }
    error "no channel holds a track at $ty"
}

proc row_units {kind entries} {
    set count [expr {$kind eq "cap" ? 2 : 4}]
    set left {}
    set middle {}
    set right {}
    foreach entry $entries {
        lassign $entry name partner
        set params [lrange $entry 2 [expr {$count + 1}]]
        set nets [lindex $entry [expr {$count + 2}]]
        if {$partner eq "-"} {
            lappend middle [list $name 1 {*}$params $nets]
            continue
        }
        set partner_nets [lindex $entry [expr {$count + 3}]]
        if {$partner_nets eq ""} {
            set partner_nets [mirrored $nets]
        }
        lappend left [list $name 1 {*}$params $nets]
        set right [linsert $right 0 [list $partner -1 {*}$params $partner_nets]]
    }
    return [concat $left $middle $right]
}

proc frame {kind unit} {
    if {$kind eq "cap"} {
        lassign $unit - s w n
        set f [mim_frame $w $n]
    } else {
        lassign $unit - s type w l nf
        set f [mos_frame $type $w $l $nf]
    }
    if {$s < 0} {
        set left [dict get $f left]
        dict set f left [expr {-[dict get $f right]}]
        dict set f right [expr {-$left}]
    }
    return $f
}

proc lay_row {spec y} {
    global tracks channels count
    set kind [lindex $spec 0]
    if {$kind eq "cap"} {
        set body ""
        set units [row_units $kind [lrange $spec 1 end]]
    } else {
        set body [lindex $spec 1]
        set units [row_units $kind [lrange $spec 2 end]]
    }

    # packing along x, bottoms aligned
    set gap [expr {$kind eq "cap" ? 1.2 : 0.4}]
    set width [expr {-$gap}]
    set base_gap [expr {$kind eq "cap" ? 1.5 : 0.97}]
    if {$kind eq "p"} {
        set base_gap [expr {$base_gap + 0.3}]
    }
    set base [expr {$y + $base_gap}]
    foreach unit $units {
        set f [frame $kind $unit]
        set width [expr {$width + [dict get $f right] - [dict get $f left] + $gap}]
    }
    set cursor [expr {-$width / 2.0}]
    set top $base
    set stubs {}
    foreach unit $units {
        set f [frame $kind $unit]
        set ux [snapped [expr {$cursor - [dict get $f left]}]]
        set uy [snapped [expr {$base - [dict get $f bottom]}]]
        set cursor [expr {$ux + [dict get $f right] + $gap}]
        set top [expr {max($top, $uy + [dict get $f top])}]
        set name [lindex $unit 0]
        set name ${name}_[incr count($name)]
        if {$kind eq "cap"} {
            lassign $unit - s w n nets
            lappend stubs {*}[mim $name $w $n $nets $ux $uy $s]
        } else {
            lassign $unit - s type w l nf nets
            lappend stubs {*}[mos $name $type $w $l $nf $nets $ux $uy $s]
        }
    }
    set x1 [snapped [expr {-$width / 2.0 - 0.585}]]
    set x2 [snapped [expr {$width / 2.0 + 0.585}]]

    # ring and well
    if {$kind eq "cap"} {
        set ceiling [expr {$top + 1.5}]
    } else {
        set ry1 [snapped [expr {$base - 0.585}]]
        set ry2 [snapped [expr {$top + 0.585}]]
        ring [expr {$kind eq "p" ? "nsd" : "psd"}] $x1 $ry1 $x2 $ry2
        lappend stubs $body $x1 $ry2 $body $x2 $ry2
        if {$kind eq "p"} {
            rect nwell [expr {$x1 - 0.385}] [expr {$ry1 - 0.385}] [expr {$x2 + 0.385}] [expr {$ry2 + 0.385}]
        }
        set ceiling [expr {$ry2 + 0.985}]
    }

    # channel tracks
    set track_y [dict create]
    set ty [expr {$ceiling + 0.19}]
    foreach group [channel_groups $stubs] {
        foreach net $group {
            dict set track_y $net $ty
        }
        set ty [expr {$ty + 0.6}]
    }
    lappend channels [list [expr {$ceiling + 0.19}] [expr {$ty - 0.6}]]
    set next_row [expr {$ty + 0.2}]
    foreach {net sx sy} $stubs {
        set ty [dict get $track_y $net]
        if {$kind eq "cap"} {
            rect metal4 [expr {$sx - 0.19}] $sy [expr {$sx + 0.19}] [expr {$ty + 0.19}]
            m4_to_m2 $sx $ty
        } else {
            rect metal3 [expr {$sx - 0.19}] [expr {$sy - 0.19}] [expr {$sx + 0.19}] [expr {$ty + 0.19}]
            square via2 $sx $ty 0.14
        }
        lappend tracks [list $net $ty $sx]
    }
    return [list $next_row $x1 $x2]
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

set tracks {}
set channels {}
set y 0.0
set x_min 0.0
set x_max 0.0
foreach spec [subst -nocommands -nobackslashes $rows] {
    lassign [lay_row $spec $y] y x1 x2
    set x_min [expr {min($x_min, $x1)}]
    set x_max [expr {max($x_max, $x2)}]
}

# tracks gathered by net and channel
set spans [dict create]
foreach item $tracks {
    lassign $item net ty sx
    dict lappend spans $net $ty $sx
}

# Spines: the nets of a pair at mirrored places and every shared net on both
# sides. Each spine runs over whole channels, so a track crosses the same
# spines as its mirror image. The inputs lie innermost with VSS beside them,
# because an output spine near an input would add to Cf on the wrong side.
# The other pairs come next, which keeps their tracks short. VCM keeps the
# outputs off RBN and RBP, which join CMS in phase A and would add to the
# sense capacitors, and the phase lines lie outermost, away from CMS.

# track levels of each net, and the nets that need a spine
set levels_of [dict create]
set spined {}
dict for {net points} $spans {
    set levels [lsort -unique -real [lmap {ty sx} $points {set ty}]]
    dict set levels_of $net $levels
    if {[llength $levels] > 1 || $net in $ports || $net eq "CMS"} {
        lappend spined $net
    }
}

# slots from the core outwards
set slots {}
foreach {left right} {INP INN VSS VSS XN XP O1N O1P VDD VDD SENN SENP OUTN OUTP
                      VCM VCM RAN RAP RBN RBP} {
    if {$left in $spined || $right in $spined} {
        lappend slots [list $left $right]
    }
}
set outer {}
foreach net [lsort $spined] {
    if {[info exists side($net)] || $net in {VSS VDD VCM}} {
        continue
    }
    if {$net in $phase_nets} {
        lappend outer [list $net $net]
    } else {
        lappend slots [list $net $net]
    }
}
lappend slots {*}$outer

# spines, left and right together
set left_x  [expr {$x_min - 1.2}]
set right_x [expr {$x_max + 1.2}]
foreach slot $slots {
    lassign $slot left right
    set ends {}
    foreach net [lsort -unique $slot] {
        foreach ty [dict get $levels_of $net] {
            lappend ends {*}[channel_of $ty]
        }
    }
    set y1 [tcl::mathfunc::min {*}$ends]
    set y2 [expr {max([tcl::mathfunc::max {*}$ends], $y1 + 0.3)}]
    foreach net [list $left $right] sx [list $left_x $right_x] {
        rect metal3 [expr {$sx - 0.19}] [expr {$y1 - 0.19}] [expr {$sx + 0.19}] [expr {$y2 + 0.19}]
        foreach ty [dict get $levels_of $net] {
            square via2 $sx $ty 0.14
            dict lappend spans $net $ty $sx
        }
        if {($net in $ports || $net eq "CMS") && !($left eq $right && $sx == $right_x)} {
            box values [snapped [expr {$sx - 0.19}]]um [snapped [expr {$y2 - 0.19}]]um \
                [snapped [expr {$sx + 0.19}]]um [snapped [expr {$y2 + 0.19}]]um
            label $net c metal3
            if {$net in $ports} {
                port make [expr {[lsearch $ports $net] + 1}]
            }
        }
    }
    set left_x  [expr {$left_x - 0.8}]
    set right_x [expr {$right_x + 0.8}]
}

# tracks last, each from its leftmost to its rightmost via
dict for {net points} $spans {
    set reach [dict create]
    foreach {ty sx} $points {
        dict lappend reach $ty $sx
    }
    dict for {ty xs} $reach {
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$ty - 0.19}] \
            [expr {[lindex $xs end] + 0.19}] [expr {$ty + 0.19}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write amp.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "amp: DRC errors [drc listall count total]"
quit -noprompt
