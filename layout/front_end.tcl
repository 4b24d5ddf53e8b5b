# ==============================================================================
# front_end.tcl      front-end layout, drawn in Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile <kit magicrc> layout/front_end.tcl
# Writes build/layout/front_end.mag and front_end.gds.

drc off
snap internal
set out [file normalize build/layout]
file mkdir $out
cd $out
cellname rename (UNNAMED) front_end

# ------------------------------------------------------------------ drawing
proc um {v} { return [format "%.3fum" [expr {round($v * 200) / 200.0}]] }

set xreach 0.0
proc rect {layer x0 y0 x1 y1} {
    global xreach
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    set xreach [expr {max($xreach, abs($x0), abs($x1))}]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# centred square
proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { pad m1 $x $y 0.29; pad v1 $x $y 0.2; pad m2 $x $y 0.29 }
proc via2 {x y} { pad m2 $x $y 0.29; pad v2 $x $y 0.2; pad m3 $x $y 0.29 }
proc via3 {x y} { pad m3 $x $y 0.29; pad v3 $x $y 0.2; pad m4 $x $y 0.29 }
proc via4 {x y} { pad m4 $x $y 0.29; pad v4 $x $y 0.2; pad m5 $x $y 0.29 }

# ------------------------------------------------------------------ rules
set CONT    0.16
set ENC     0.07
set TOGATE  0.11
set EDGE    [expr {$ENC + $CONT + $TOGATE}]
set PITCH   0.55
set IGAP    0.7

# pins: net -> list of {channel x y}; channels: id -> {y nets direction}
array set pins {}
array set chan {}
set nchan 0
set specials {}

proc pin {net ch x y} {
    global pins
    lappend pins($net) [list $ch $x $y]
}

# ------------------------------------------------------------------ islands
# nets is {d0 g0 d1 g1 ... dn}: diffusion, gate, diffusion, ...
proc island_width {L nets dummy} {
    global EDGE CONT TOGATE
    set n [expr {([llength $nets] - 1) / 2}]
    set w [expr {2 * $EDGE + $n * $L + ($n - 1) * ($CONT + 2 * $TOGATE)}]
    if {$dummy} { set w [expr {$w + 2 * ($TOGATE + $L)}] }
    return $w
}

proc island {type x y W L nets dummy up down} {
    global EDGE CONT ENC TOGATE
    if {$type eq "n"} { set diff ndiff; set dc ndc } else { set diff pdiff; set dc pdc }
    set n [expr {([llength $nets] - 1) / 2}]
    set step [expr {$L + $CONT + 2 * $TOGATE}]

    if {$dummy} {
        set gx [expr {$x}]
        dummy_gate $gx $y $W $L $down
        set x [expr {$x + $L + $TOGATE}]
    }

    set x1 [expr {$x + 2 * $EDGE + $n * $L + ($n - 1) * ($CONT + 2 * $TOGATE)}]
    rect $diff $x $y $x1 [expr {$y + $W}]

    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x + $ENC + $i * $step}]
        rect $dc $cx [expr {$y + $ENC}] [expr {$cx + $CONT}] [expr {$y + $W - $ENC}]
        rect m1  $cx [expr {$y + 0.02}] [expr {$cx + $CONT}] [expr {$y + $W - 0.02}]
        pin [lindex $nets [expr {2 * $i}]] $up [expr {$cx + $CONT / 2}] [expr {$y + $W - 0.02}]
        if {$i < $n} {
            set gx [expr {$cx + $CONT + $TOGATE}]
            gate $gx $y $W $L
            pin [lindex $nets [expr {2 * $i + 1}]] $down [expr {$gx + $L / 2}] [expr {$y - 0.63}]
        }
    }

    if {$dummy} {
        dummy_gate [expr {$x1 + $TOGATE}] $y $W $L $down
    }
}

# gate finger with its contact pad below the diffusion
proc gate {gx y W L} {
    set padw [expr {$L > 0.30 ? $L : 0.30}]
    set c [expr {$gx + $L / 2}]
    rect poly $gx [expr {$y - 0.35}] [expr {$gx + $L}] [expr {$y + $W + 0.18}]
    rect poly [expr {$c - $padw / 2}] [expr {$y - 0.65}] [expr {$c + $padw / 2}] [expr {$y - 0.35}]
    rect pc [expr {$c - 0.08}] [expr {$y - 0.58}] [expr {$c + 0.08}] [expr {$y - 0.42}]
    rect m1 [expr {$c - 0.08}] [expr {$y - 0.63}] [expr {$c + 0.08}] [expr {$y - 0.37}]
}

# dummy poly on field oxide, tied to VSS
proc dummy_gate {gx y W L down} {
    gate $gx $y $W $L
    pin VSS $down [expr {$gx + $L / 2}] [expr {$y - 0.63}]
}

# ------------------------------------------------------------------ rows
# Each row gets a channel of Metal2 tracks above it for diffusion nets and one
# below it for gate nets. Every pin reaches its own track on Metal1.
proc new_channel {} {
    global nchan chan
    incr nchan
    set chan($nchan) {}
    return $nchan
}

# items: {mos W L nets dummy} or {res W L top bottom}; returns the row's top
proc row {type ybottom items {snets {}} {gnets {}}} {
    global IGAP PITCH chan pins

    set up [new_channel]
    set down [new_channel]

    # widths and height
    set total 0.0
    set height 0.0
    foreach item $items {
        lassign $item kind W L a b
        if {$kind eq "res"} {
            set w $W
            set h [expr {$L + 0.43}]
        } else {
            set w [island_width $L $a $b]
            set h $W
        }
        set total [expr {$total + $w + $IGAP}]
        if {$h > $height} { set height $h }
    }
    set total [expr {$total - $IGAP}]

    # gate channel depth, from the gate nets of this row
    foreach item $items {
        lassign $item kind W L a b
        if {$kind eq "res"} {
            if {[lsearch $gnets $b] < 0} { lappend gnets $b }
        } else {
            if {$b && [lsearch $gnets VSS] < 0} { lappend gnets VSS }
            foreach {d g} $a { if {$g ne "" && [lsearch $gnets $g] < 0} { lappend gnets $g } }
        }
    }
    set y [expr {$ybottom + 1.35 + ([llength $gnets] - 1) * $PITCH}]

    # place
    set x [expr {-$total / 2.0}]
    foreach item $items {
        lassign $item kind W L a b
        if {$kind eq "res"} {
            resistor $x $y $W $L $a $b $up $down
            set w $W
        } else {
            island $type $x $y $W $L $a $b $up $down
            set w [island_width $L $a $b]
        }
        set x [expr {$x + $w + $IGAP}]
    }

    # tracks
    set top [expr {$y + $height}]
    set chan($down) [list $y $gnets down]
    foreach item $items {
        lassign $item kind W L a b
        if {$kind eq "res"} {
            if {[lsearch $snets $a] < 0} { lappend snets $a }
        } else {
            foreach {d g} $a { if {[lsearch $snets $d] < 0} { lappend snets $d } }
        }
    }
    set chan($up) [list $top $snets up]
    return [expr {$top + 0.55 + ([llength $snets] - 1) * $PITCH + 0.45}]
}

proc track_y {ch net} {
    global chan PITCH
    lassign $chan($ch) y nets dir
    set k [lsearch $nets $net]
    if {$k < 0} { error "$net has no track in channel $ch" }
    if {$dir eq "up"} {
        return [expr {$y + 0.55 + $k * $PITCH}]
    }
    return [expr {$y - 1.0 - $k * $PITCH}]
}

# rppd body, heads contacted on poly
proc resistor {x y W L top bottom up down} {
    global ENC
    set c [expr {$x + $W / 2}]
    rect rppd $x $y [expr {$x + $W}] [expr {$y + $L}]
    foreach {y0 sgn net ch} [list [expr {$y + $L}] 1 $top $up $y -1 $bottom $down] {
        set y1 [expr {$y0 + $sgn * 0.43}]
        rect poly $x $y0 [expr {$x + $W}] $y1
        set cy0 [expr {$y0 + $sgn * 0.20}]
        set cy1 [expr {$y0 + $sgn * 0.36}]
        rect pc [expr {$x + $ENC}] $cy0 [expr {$x + $W - $ENC}] $cy1
        rect m1 [expr {$x + 0.02}] $cy0 [expr {$x + $W - 0.02}] $cy1
        pin $net $ch $c $cy0
    }
}

# ------------------------------------------------------------------ guard rings
proc ring {type x0 y0 x1 y1} {
    if {$type eq "p"} { set tap ptap; set tc ptapc } else { set tap ntap; set tc ntapc }
    set w 0.40
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect $tap $a $b $c $d
        rect m1 $a $b $c $d
    }
    set i 0.12
    foreach {a b c d} [list [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y0 + $w - $i}] \
                           [expr {$x0 + $i}] [expr {$y1 - $w + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}] \
                           [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x0 + $w - $i}] [expr {$y1 - $i}] \
                           [expr {$x1 - $w + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}]] {
        rect $tc $a $b $c $d
    }
}

# ------------------------------------------------------------------ regions
# Each region is a guard ring: a P-tap ring on VSS, or an N-tap ring on AVDD
# in its own N-well. The rings are drawn once the width is known.
set regions {}

proc begin_region {type} {
    global y region
    set region [list $type $y]
    set y [expr {$y + ($type eq "n" ? 1.3 : 1.0)}]
}

proc end_region {} {
    global y region regions
    lassign $region type bottom
    set top [expr {$y + 0.6}]
    lappend regions [list $type $bottom $top]
    set y [expr {$top + ($type eq "n" ? 0.7 : 0.4)}]
}

# ==============================================================================
# Floorplan, from the bottom: tails with the steering switches and the track
# logic, the logic's PMOS, the signal path, the equalisers and reference
# switches, and the trim DAC. Clock and track nets stay inside the first two
# regions, because their wiring sets how fast the pairs let go of the tails.
# ==============================================================================
set y 0.0

# ------------------------------------------------------------------ tails
# Pairs of fingers around each drain, AA BB BB AA in one row and the
# complement in the next, so both tails share one centroid.
proc tail_nets {order} {
    set nets {VSS}
    foreach side $order { lappend nets TAILG T$side TAILG VSS }
    return $nets
}
begin_region p
set y [row n $y [list [list mos 4.0 1.0 [tail_nets {A B B A A B B A A B B A}] 1]]]
set y [row n $y [list [list mos 4.0 1.0 [tail_nets {B A A B B A A B B A A B}] 1]]]

# ------------------------------------------------------------------ steering and track logic
set y [row n $y {
    {mos 0.45 1.0  {QDLY TRACK VSS} 0}
    {mos 1.0  0.13 {TRACK CKD VSS} 0}
    {mos 2.0  0.13 {VSS CK TRACK CK VSS CK TRACK CK VSS} 0}
    {mos 5.0  0.13 {SA TRACK TA CK SX CKD TA TRACK SA} 0}
    {mos 5.0  0.13 {SB TRACK TB CK SX CKD TB TRACK SB} 0}
    {mos 3.0  0.13 {EQB TRACK EQMID QDLY VSS} 0}
    {mos 0.3  0.13 {ENB EN VSS} 0}
    {mos 0.5  0.13 {TAILG ENB VSS} 0}
    {mos 2.0  0.13 {TAILG EN VBN} 0}
}]
end_region

begin_region n
set y [row p $y {
    {mos 0.5 0.13 {ENB EN AVDD} 0}
    {mos 1.0 0.13 {QDLY TRACK AVDD} 0}
    {mos 4.0 0.13 {AVDD CK TRACKN CKD TRACK CKD TRACKN CK AVDD} 0}
    {mos 1.5 0.13 {EQB TRACK AVDD QDLY EQB} 0}
}]
end_region

# ------------------------------------------------------------------ input pairs
# AI AR BI BR, then mirrored. Five units F R F R F give each pair side the
# same centroid, so a linear gradient cancels in DACP - DACM.
begin_region p
set forward {DACP VIP SA VRP DACM VIM SB VRM}
set reverse {DACP VRM SB VIM DACM VRP SA VIP}
set pairs [concat $forward $reverse $forward $reverse $forward DACP]
set ypairs $y
set y [row n $y [list [list mos 10.0 0.5 $pairs 1]]]
set ypairs_top $y

# ------------------------------------------------------------------ cascodes
# The DAC's output cascodes sit at the ends of this row, so DACP and DACM
# stay within the pairs, the cascodes and the equalisers above.
set cm {mos 10.0 0.5 {OUTM VBC DACP VBC OUTM} 1}
set cp {mos 10.0 0.5 {OUTP VBC DACM VBC OUTP} 1}
set y [row n $y [list \
    {mos 5.0 0.5 {DACP VBDC SP VBDC DACP} 1} \
    $cm $cp $cp $cm \
    {mos 5.0 0.5 {DACM VBDC SM VBDC DACM} 1}]]
end_region

# ------------------------------------------------------------------ equalisers
begin_region n
set y [row p $y {
    {mos 4.0 0.13 {OUTP EQB OUTM EQB OUTP} 1}
    {mos 5.0 0.13 {DACP EQB DACM EQB DACP EQB DACM EQB DACP} 1}
}]
end_region

# ------------------------------------------------------------------ cross-coupled pair
begin_region p
set unit {OUTP OUTM SX OUTP OUTM OUTP SX OUTM}
set y [row n $y [list [list mos 4.0 0.3 [concat $unit $unit $unit $unit OUTP] 1]]]

# ------------------------------------------------------------------ loads
set y [row n $y {
    {res 2.0 10.36 AVDD AVDD}
    {res 2.0 10.36 AVDD OUTP}
    {res 2.0 10.36 AVDD OUTM}
    {res 2.0 10.36 AVDD AVDD}
}]
end_region

# ------------------------------------------------------------------ reference switches, PMOS
# The reference gates' switches sit mirrored about the centre line.
begin_region n
set refp {VRP CAL VRPI CAL VRP CAL VRPI CAL VRP CAL VRPI CAL VRP CAL VRPI CAL VRP}
set refm {VRM CAL VRMI CAL VRM CAL VRMI CAL VRM CAL VRMI CAL VRM CAL VRMI CAL VRM}
set y [row p $y [list \
    {mos 4.0 0.5 {VIP CALB VRP CALB VIP} 0} \
    [list mos 6.0 0.5 $refp 1] \
    {mos 0.5 0.13 {C0B C0 AVDD C1 C1B} 0} \
    {mos 2.0 0.13 {CALB CAL AVDD} 0} \
    {mos 0.5 0.13 {C2B C2 AVDD C3 C3B} 0} \
    [list mos 6.0 0.5 $refm 1] \
    {mos 4.0 0.5 {VIM CALB VRM CALB VIM} 0}]]
end_region

# ------------------------------------------------------------------ NMOS switches
begin_region p
set refp {VRP CALB VRPI CALB VRP CALB VRPI CALB VRP}
set refm {VRM CALB VRMI CALB VRM CALB VRMI CALB VRM}
set y [row n $y [list \
    {mos 4.0 0.5 {VIP CAL VRP} 0} \
    [list mos 6.0 0.5 $refp 1] \
    {mos 0.3 0.13 {C0B C0 VSS C1 C1B} 0} \
    {mos 1.0 0.13 {CALB CAL VSS} 0} \
    {mos 0.3 0.13 {C2B C2 VSS C3 C3B} 0} \
    [list mos 6.0 0.5 $refm 1] \
    {mos 4.0 0.5 {VRM CAL VIM} 0}]]

# ------------------------------------------------------------------ DAC steering
set y [row n $y {
    {mos 0.5 0.13 {SP C0 D0 C0B SM} 0}
    {mos 1.0 0.13 {SP C1 D1 C1B SM} 0}
    {mos 8.0 0.13 {FOOT EN VSS} 0}
    {mos 2.0 0.13 {SP C2 D2 C2B SM} 0}
    {mos 4.0 0.13 {SP C3 D3 C3B SM} 0}
}]

# ------------------------------------------------------------------ DAC sinks
# Unit 2 x 2 um sinks in a 4 x 4 common-centroid array (8, 4, 2 and 1 units
# and one dummy) inside a ring of dummies. Every unit has the same
# orientation, drain on the left.
set map {
    {X X X X X X}
    {X 3 2 1 3 X}
    {X 2 3 3 0 X}
    {X X 3 3 2 X}
    {X 3 1 2 3 X}
    {X X X X X X}
}
foreach line [lreverse $map] {
    set items {}
    foreach bit $line {
        if {$bit eq "X"} {
            lappend items {mos 2.0 2.0 {VSS VSS VSS} 0}
        } else {
            lappend items [list mos 2.0 2.0 [list D$bit VBD FOOT] 0]
        }
    }
    set y [row n $y $items {D0 D1 D2 D3 FOOT VSS} {VBD VSS}]
}
end_region

# ------------------------------------------------------------------ wells and rings
set half [expr {$xreach + 1.2}]
foreach region $regions {
    lassign $region type bottom top
    if {$type eq "n"} {
        rect nwell [expr {-$half - 0.3}] $bottom [expr {$half + 0.3}] [expr {$top + 0.3}]
        set bottom [expr {$bottom + 0.3}]
        set net AVDD
    } else {
        set net VSS
    }
    ring $type [expr {-$half}] $bottom $half $top
    lappend specials [list $net m1 0.0 [expr {$bottom + 0.2}]]
    lappend specials [list $net m1 0.0 [expr {$top - 0.2}]]
}

# ------------------------------------------------------------------ reference gate capacitors
# 12 x 12 um MIM beside the pairs, top plate on the reference gate and the
# Metal5 bottom plate on VSS. Mirrored, so both gates see the same wiring.
set ycap [expr {($ypairs + $ypairs_top) / 2.0}]
set xcap [expr {$half + 7.6}]
proc mim {xc yc net side} {
    global specials
    rect m5 [expr {$xc - 6.6}] [expr {$yc - 6.6}] [expr {$xc + 6.6}] [expr {$yc + 6.6}]
    rect mimcap [expr {$xc - 6.0}] [expr {$yc - 6.0}] [expr {$xc + 6.0}] [expr {$yc + 6.0}]
    rect mimcc [expr {$xc - 5.8}] [expr {$yc - 5.8}] [expr {$xc + 5.8}] [expr {$yc + 5.8}]

    # top plate out on TopMetal1 to a TopVia1 beside the bottom plate
    set xv [expr {$xc + $side * 8.2}]
    rect m6 $xc [expr {$yc - 0.82}] [expr {$xv + $side * 0.82}] [expr {$yc + 0.82}]
    pad m6 $xv $yc 1.64
    pad v5 $xv $yc 0.62
    pad m5 $xv $yc 1.0
    via4 $xv $yc
    lappend specials [list $net m4 $xv $yc]

    # bottom plate
    set yb [expr {$yc - 4.0}]
    set xb [expr {$xc + $side * 7.0}]
    rect m5 [expr {$xc + $side * 6.5}] [expr {$yb - 0.3}] [expr {$xc + $side * 7.3}] [expr {$yb + 0.3}]
    via4 $xb $yb
    lappend specials [list VSS m4 $xb $yb]
}
mim [expr {-$xcap}] $ycap VRP 1
mim $xcap $ycap VRM -1

# ==============================================================================
# Wiring: one Metal2 track a net in each channel, one Metal3 column a net
# ==============================================================================
set ports {VIP VIM VRPI VRMI CK CKD C0 C1 C2 C3 CAL EN OUTP OUTM VBN VBC VBD VBDC AVDD VSS}
set pairs {VIP VIM VRPI VRMI VRP VRM OUTP OUTM DACP DACM SA SB TA TB SP SM}

# nets that need a column
set columned {}
foreach net [lsort [array names pins]] {
    set chs {}
    foreach p $pins($net) { if {[lsearch $chs [lindex $p 0]] < 0} { lappend chs [lindex $p 0] } }
    set special 0
    foreach s $specials { if {[lindex $s 0] eq $net} { set special 1 } }
    if {[llength $chs] > 1 || [lsearch $ports $net] >= 0 || $special} { lappend columned $net }
}

proc mean_x {net} {
    global pins
    set sum 0.0
    foreach p $pins($net) { set sum [expr {$sum + [lindex $p 1]}] }
    return [expr {$sum / [llength $pins($net)]}]
}

# slots on a 0.6 um grid
set CPITCH 0.6
set kmax [expr {int(($half - 0.9) / $CPITCH)}]
array set used {}
array set column {}

foreach {p m} $pairs {
    set target [expr {round((abs([mean_x $p]) + abs([mean_x $m])) / 2.0 / $CPITCH)}]
    if {$target < 1} { set target 1 }
    for {set d 0} {$d <= $kmax} {incr d} {
        set found 0
        foreach k [list [expr {$target + $d}] [expr {$target - $d}]] {
            if {$k >= 1 && $k <= $kmax && ![info exists used(-$k)] && ![info exists used($k)]} {
                set used(-$k) $p
                set used($k) $m
                set column($p) [expr {-$k * $CPITCH}]
                set column($m) [expr {$k * $CPITCH}]
                set found 1
                break
            }
        }
        if {$found} break
    }
    if {!$found} { error "no column pair for $p $m" }
}

foreach net $columned {
    if {[info exists column($net)]} continue
    set target [expr {round([mean_x $net] / $CPITCH)}]
    set found 0
    for {set d 0} {$d <= 2 * $kmax} {incr d} {
        foreach k [list [expr {$target + $d}] [expr {$target - $d}]] {
            if {abs($k) <= $kmax && ![info exists used($k)]} {
                set used($k) $net
                set column($net) [expr {$k * $CPITCH}]
                set found 1
                break
            }
        }
        if {$found} break
    }
    if {!$found} { error "no column for $net" }
}

# tracks and pin drops
array set span {}
foreach net [array names pins] {
    array unset tx
    foreach p $pins($net) {
        lassign $p ch x yo
        set ty [track_y $ch $net]
        rect m1 [expr {$x - 0.08}] $yo [expr {$x + 0.08}] $ty
        via1 $x $ty
        if {![info exists tx($ch)]} { set tx($ch) [list $x $x] }
        lassign $tx($ch) a b
        set tx($ch) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    foreach ch [array names tx] {
        lassign $tx($ch) a b
        set ty [track_y $ch $net]
        if {[info exists column($net)]} {
            set a [expr {min($a, $column($net))}]
            set b [expr {max($b, $column($net))}]
            via2 $column($net) $ty
            lappend span($net) $ty
        }
        if {$b - $a < 0.4} {
            set mid [expr {($a + $b) / 2}]
            set a [expr {$mid - 0.2}]
            set b [expr {$mid + 0.2}]
        }
        rect m2 [expr {$a - 0.145}] [expr {$ty - 0.145}] [expr {$b + 0.145}] [expr {$ty + 0.145}]
        if {![info exists column($net)]} {
            box [um [expr {($a + $b) / 2}]] [um $ty] [um [expr {($a + $b) / 2}]] [um $ty]
            label $net c m2
        }
    }
}

# ring and capacitor connections
foreach s $specials {
    lassign $s net layer x y
    set cx $column($net)
    if {$layer eq "m1"} {
        via1 $cx $y
        pad m2 $cx $y 0.42
        via2 $cx $y
    } else {
        rect m4 [expr {min($x, $cx) - 0.145}] [expr {$y - 0.145}] [expr {max($x, $cx) + 0.145}] [expr {$y + 0.145}]
        via3 $cx $y
    }
    lappend span($net) $y
}

# columns
foreach net [array names column] {
    set ys [lsort -real $span($net)]
    set x $column($net)
    set b [lindex $ys end]
    if {$b - [lindex $ys 0] < 0.4} { set b [expr {[lindex $ys 0] + 0.4}] }
    rect m3 [expr {$x - 0.145}] [expr {[lindex $ys 0] - 0.145}] [expr {$x + 0.145}] [expr {$b + 0.145}]
}

# labels, ports in the schematic's order
foreach net [array names column] {
    if {[lsearch $ports $net] >= 0} continue
    set ys [lsort -real $span($net)]
    box [um $column($net)] [um [lindex $ys 0]] [um $column($net)] [um [lindex $ys 0]]
    label $net c m3
}
set index 1
foreach net $ports {
    set ys [lsort -real $span($net)]
    box [um $column($net)] [um [lindex $ys end]] [um $column($net)] [um [lindex $ys end]]
    label $net c m3
    port make $index
    incr index
}

# ------------------------------------------------------------------ output
select top cell
save front_end
gds write front_end.gds
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
