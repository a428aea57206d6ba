# ------------------------------------------------------------------------------------------
# column.tcl    One read column: sixteen 8T cells, sense amplifier
# ------------------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# Writes build/layout/*.mag and build/layout/column.gds. Units are um on a 5 nm grid.

# ---- sense amplifier devices: name  type  W  L  (um)
# A resize is an edit of this table; the drawing follows it.
set sa_devices {
    MP1   p  0.15  0.7
    MN1   n  2.0   1.0
    MN2   n  0.15  0.7
    MN3   n  0.6   0.4
    MN3B  n  0.3   0.13
    MP3   p  0.15  0.13
    MB    n  0.15  12.0
    MBS   n  0.15  0.5
    ML    n  0.5   1.2
    MS    n  0.15  0.5
    MP4   p  0.15  0.5
    MP5   p  0.15  0.13
    MP6   p  0.3   0.13
    MN6   n  0.15  0.13
    MN7   n  0.15  0.13
}
foreach {name type w l} $sa_devices { set W($name) $w; set L($name) $l }

# ---- column frame
set cell_w     3.62    ;# bit-cell pitch across (column pitch)
set cell_h     3.01    ;# bit-cell pitch along the bit lines
set tap_h      0.34    ;# substrate-tie row between cell blocks
set pairs_low  4       ;# pairs between the lower and middle tie rows

# M2 tracks across the column (centres), 0.22 wide
set x_wbl   0.30
set x_vdd   0.85
set x_vssa  1.40
set x_rbl   1.905
set x_vssb  2.41
set x_wblb  3.32
set trk_w   0.22

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
# every cell is drawn afresh: load would otherwise read and add to an old copy
foreach f [glob -nocomplain *.mag] { file delete $f }

# ------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------
# coordinates snap to the 5 nm grid, so sums of floats land where they are meant to
proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a square cut of side s centred on x y (contacts 0.16, via1 0.20)
proc cut {layer x y {s 0.16}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { cut via1 $x $y 0.20 }

proc place {cell x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
}

proc via2 {x y} { cut via2 $x $y 0.20 }

# Metal1 line to Metal3: via1 and via2 stacked, on a Metal2 landing narrow enough to pass
# between the sense amplifier's Metal2 tracks
proc stack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
}

# full-width Metal1 line, widened where a via lands on it
proc hline {y {x1 0} {x2 ""}} {
    global cell_w
    if {$x2 eq ""} { set x2 $cell_w }
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}
proc v1pad {x y} {
    rect m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    via1 $x $y
}

# A horizontal diffusion strip: contacts {c NAME}, gates {g NAME L W}, longer diffusion
# before the next item {s LENGTH}. Contacts sit in 0.30 squares (more cuts where a gate is
# wider), 0.07 from the gate's edge; two gates are 0.18 apart. Fills pos(NAME) with a
# contact's centre or a gate's {x1 x2 W}.
proc strip {type x0 yc items} {
    global pos
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    set x $x0; set prev ""; set extra 0; set els {}
    foreach it $items {
        switch [lindex $it 0] {
            s { set extra [expr {$extra + [lindex $it 1]}] }
            c {
                if {$prev eq "g"} { set x [expr {$x + 0.07 + $extra}] }
                lappend els [list c [lindex $it 1] $x [expr {$x + 0.30}] 0]
                set x [expr {$x + 0.30}]; set prev c; set extra 0
            }
            g {
                lassign $it k name l w
                set gap [expr {$prev eq "g" ? 0.18 : 0.07}]
                set x [expr {$x + $gap + $extra}]
                lappend els [list g $name $x [expr {$x + $l}] $w]
                set x [expr {$x + $l}]; set prev g; set extra 0
            }
        }
    }
    set n [llength $els]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $els $i] k name x1 x2 w
        if {$k eq "g"} {
            rect $diff $x1 [expr {$yc - $w / 2}] $x2 [expr {$yc + $w / 2}]
            rect poly  $x1 [expr {$yc - $w / 2 - 0.18}] $x2 [expr {$yc + $w / 2 + 0.18}]
            set pos($name) [list $x1 $x2 $w]
        }
        if {$i + 1 < $n} {
            lassign [lindex $els [expr {$i + 1}]] k2 name2 a1 a2 w2
            if {$k eq "g" && $k2 eq "g"} {
                set wn [expr {min($w, $w2)}]
                rect $diff $x2 [expr {$yc - $wn / 2}] $a1 [expr {$yc + $wn / 2}]
                if {$w > $w2} { rect $diff $x2 [expr {$yc - $w / 2}] [expr {$a1 - 0.07}] [expr {$yc + $w / 2}] }
                if {$w2 > $w} { rect $diff [expr {$x2 + 0.07}] [expr {$yc - $w2 / 2}] $a1 [expr {$yc + $w2 / 2}] }
            } elseif {$k eq "g"} {
                rect $diff $x2 [expr {$yc - $w / 2}] $a1 [expr {$yc + $w / 2}]
            } elseif {$k2 eq "g"} {
                rect $diff $x2 [expr {$yc - $w2 / 2}] $a1 [expr {$yc + $w2 / 2}]
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $els $i] k name x1 x2 w
        if {$k ne "c"} continue
        set wc 0.30
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $n && [lindex $els $j 0] eq "g"} { set wc [expr {max($wc, [lindex $els $j 4])}] }
        }
        rect $diff $x1 [expr {$yc - $wc / 2}] $x2 [expr {$yc + $wc / 2}]
        set cuts [expr {max(1, int(($wc - 0.14 + 0.18) / 0.34 + 1e-6))}]
        set xc [expr {($x1 + $x2) / 2}]
        set y0 [expr {$yc - ($cuts - 1) * 0.17}]
        for {set m 0} {$m < $cuts} {incr m} { cut $dc $xc [expr {$y0 + $m * 0.34}] }
        rect m1 $x1 [expr {$y0 - 0.15}] $x2 [expr {$y0 + ($cuts - 1) * 0.34 + 0.15}]
        set pos($name) $xc
    }
}

# poly contact on a gate at x xp (default its centre) and y yp, above or below its strip
proc gate_contact {gate yc yp {xp ""}} {
    global pos
    lassign $pos($gate) x1 x2 w
    if {$xp eq ""} { set xp [expr {($x1 + $x2) / 2}] }
    set yb [expr {$yp > $yc ? $yc + $w / 2 : $yc - $w / 2}]
    rect poly $x1 [expr {min($yb, $yp)}] $x2 [expr {max($yb, $yp)}]
    rect poly [expr {$xp - 0.15}] [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]
    rect poly [expr {min($x1, $xp)}] [expr {$yp - 0.15}] [expr {max($x2, $xp)}] [expr {$yp + 0.15}]
    cut pc $xp $yp
    return $yp
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------------------
# Rows from the bottom: RWL line, read stack (RBL | RWL | RM | QB | VSS), WWL line, latch
# N row (WBL | WWL | Q | QB | VSS | Q | QB | WWL | WBLB), cross-couple, P row (Q | QB | VDD |
# Q | QB). The VDD rail and N-well tie belong to the pair, which mirrors the cell about its
# top edge. Diffusion widens to 0.30 at each contact, 0.07 clear of the gate's end cap.
load bitcell8t -force
set c1 0.30; set c2 0.585; set c3 0.87; set c4 1.34; set c5 1.81
set c6 2.28; set c7 2.75; set c8 3.035; set c9 3.32

# read stack: MRA W 0.3 L 0.13, MRD W 0.3 L 0.13
rect ndiff  0.935 0.46 2.055 0.76
cut  ndc    1.085 0.61                          ;# VSS
cut  ndc    1.905 0.61                          ;# RBL
rect poly   1.585 0.09 1.715 0.94               ;# RWL gate
rect poly   1.585 0.09 1.885 0.39
cut  pc     1.735 0.24
rect m1     0     0.16 $cell_w 0.32             ;# RWL
rect m1     0.955 0.505 1.545 0.715             ;# VSS to M2
via1        $x_vssa 0.61
rect m1     1.76  0.505 2.25  0.715              ;# RBL to M2
via1        $x_rbl 0.61

# latch N row: access W 0.2 L 0.13, pull-down W 0.2 L 0.13
rect ndiff  0.15  1.27 3.47 1.47
foreach x [list $c1 $c3 $c5 $c7 $c9] {
    rect ndiff [expr {$x - 0.15}] 1.22 [expr {$x + 0.15}] 1.52
    cut  ndc   $x 1.37
}
foreach x [list $c2 $c8] {
    rect poly [expr {$x - 0.065}] 0.83 [expr {$x + 0.065}] 1.65 ;# WWL gate
    rect poly [expr {$x - 0.15}]  0.83 [expr {$x + 0.15}]  1.13
    cut  pc   $x 0.98
}
rect m1     0     0.90 $cell_w 1.06             ;# WWL
rect m1     0.155 1.24 0.445 1.67               ;# WBL to M2
via1        $x_wbl 1.37
rect m1     3.175 1.24 3.465 1.67               ;# WBLB to M2
via1        $x_wblb 1.37
rect m1     1.255 1.265 1.94 1.475              ;# VSS to M2
via1        $x_vssa 1.37

# gate lines: QB drives MNL, MRD and MPL; Q drives MNR and MPR
rect poly   1.275 0.28 1.405 1.59               ;# QB, L 0.13 over N rows
rect poly   1.19  1.59 1.49  1.89
cut  pc     1.34  1.74
rect poly   1.09  1.89 1.59  2.705              ;# QB, L 0.5 over the P row
rect poly   2.215 1.09 2.345 1.93               ;# Q, L 0.13
rect poly   2.13  1.93 2.43  2.23
cut  pc     2.28  2.08
rect poly   2.03  2.15 2.53  2.705              ;# Q, L 0.5

# cross-couple
rect m1     0.79  1.24 0.95  2.58               ;# Q
rect m1     0.79  2.00 2.41  2.16
rect m1     2.67  1.24 2.83  2.58               ;# QB
rect m1     1.21  1.66 2.83  1.82

# latch P row: pull-up W 0.15 L 0.5
rect pdiff  0.72  2.375 2.90 2.525
foreach x [list $c3 $c5 $c7] {
    rect pdiff [expr {$x - 0.15}] 2.30 [expr {$x + 0.15}] 2.60
    cut  pdc   $x 2.45
}
rect m1     1.68  2.37 1.94 2.76                ;# VDD up to the pair's rail
rect nwell  0     1.90 $cell_w $cell_h
save bitcell8t

# ------------------------------------------------------------------------------------------
# Bit pair: two cells mirrored about the shared VDD rail and N-well tie
# ------------------------------------------------------------------------------------------
load bitpair -force
place bitcell8t 0 0
place bitcell8t 0 [expr {2 * $cell_h}] v
set ym $cell_h
rect m1     0     [expr {$ym - 0.25}] $cell_w [expr {$ym + 0.25}]   ;# VDD rail
rect nsd    0.30  [expr {$ym - 0.15}] 3.32 [expr {$ym + 0.15}]
for {set x 0.45} {$x < 3.2} {set x [expr {$x + 0.34}]} { cut nsc $x $ym }
rect nwell  0     [expr {$ym - 0.5}] $cell_w [expr {$ym + 0.5}]
via1        $x_vdd $ym
save bitpair

# ------------------------------------------------------------------------------------------
# Substrate-tie row: one between each block of four pairs, so no N+ is over 13 um from a tie
# ------------------------------------------------------------------------------------------
load tierow -force
rect psd    0.15  0.02 3.47 0.32
for {set x 0.30} {$x < 3.3} {set x [expr {$x + 0.34}]} { cut psc $x 0.17 }
rect m1     0     0.02 $cell_w 0.32             ;# VSS
via1        $x_vssa 0.17
via1        $x_vssb 0.17
save tierow

# ------------------------------------------------------------------------------------------
# Array: tie row, four pairs, tie row, four pairs, tie row; cell 0 at the bottom
# ------------------------------------------------------------------------------------------
load array16 -force
set y 0
set tie_rows {}
for {set p 0} {$p < 8} {incr p} {
    if {$p % $pairs_low == 0} { place tierow 0 $y; lappend tie_rows $y; set y [expr {$y + $tap_h}] }
    set pair_y($p) $y
    place bitpair 0 $y
    set y [expr {$y + 2 * $cell_h}]
}
place tierow 0 $y; lappend tie_rows $y
set array_h [expr {$y + $tap_h}]
foreach x [list $x_wbl $x_vdd $x_vssa $x_rbl $x_vssb $x_wblb] {
    rect m2 [expr {$x - $trk_w / 2}] 0 [expr {$x + $trk_w / 2}] $array_h
}
save array16

# ------------------------------------------------------------------------------------------
# Sense amplifier, drawn downward from the array's lower tie row (y = 0)
# ------------------------------------------------------------------------------------------
# Metal2 tracks in the amplifier (centres)
set s_vss   0.30    ;# also Metal3, up to the array's VSS
set s_vdd   0.74
set s_trim  {0.73 1.16 1.59}
set s_sao   1.28
set s_rbl   1.72
set s_pre   2.15    ;# Metal3
set s_x     2.62
set s_preb  3.05    ;# Metal3
set leg_pitch 1.23
set leg_order {2 1 2 0 2 1 2}   ;# trim legs 1:2:4, common centroid, dummy at each end

load sense_amp -force

# ---- trim legs: VDD | ML (TRIMk) | N | MS (PRE) | RBL
set nrow [expr {[llength $leg_order] + 2}]
for {set k 0} {$k < $nrow} {incr k} {
    set yc [expr {-0.80 - $leg_pitch * $k}]
    set leg_y($k) $yc
    if {$k == 0 || $k == $nrow - 1} {
        # dummy: the legs' poly without diffusion, tied to VSS at the top
        set x1 [expr {0.52}]
        rect poly $x1 [expr {$yc - $W(ML) / 2 - 0.18}] [expr {$x1 + $L(ML)}] [expr {$yc + $W(ML) / 2 + 0.18}]
        continue
    }
    strip n 0.15 $yc [list {c VDDL} [list g ML$k $L(ML) $W(ML)] [list g MS$k $L(MS) $W(MS)] {c RBLL}]
    set bit [lindex $leg_order [expr {$k - 1}]]
    set yp [expr {$yc + $W(ML) / 2 + 0.22}]
    gate_contact ML$k $yc $yp
    hline $yp
    v1pad [lindex $s_trim $bit] $yp
    lappend trim_y($bit) $yp
    v1pad $pos(VDDL) $yc
    v1pad $pos(RBLL) $yc
    set leg_vdd $pos(VDDL)
    set leg_rbl $pos(RBLL)
}
lassign $pos(MS1) pre_x1 pre_x2
set first $leg_y(1)
set last  $leg_y([expr {$nrow - 2}])

# top dummy to the tie row's VSS rail
set yd [expr {$leg_y(0) + $W(ML) / 2 + 0.22}]
set xd [expr {0.52 + $L(ML) / 2}]
rect poly [expr {$xd - 0.15}] [expr {$yd - 0.15}] [expr {$xd + 0.15}] [expr {$yd + 0.15}]
rect poly [expr {$xd - 0.065}] [expr {$leg_y(0)}] [expr {$xd + 0.065}] $yd
cut  pc   $xd $yd
rect m1   [expr {$xd - 0.15}] [expr {$yd - 0.08}] [expr {$xd + 0.15}] 0.02

# leg tracks
for {set bit 0} {$bit < 3} {incr bit} {
    set ys [lsort -real $trim_y($bit)]
    set x [lindex $s_trim $bit]
    rect m2 [expr {$x - 0.11}] [expr {[lindex $ys 0] - 0.35}] [expr {$x + 0.11}] [expr {[lindex $ys end] + 0.35}]
}
rect m2 [expr {$leg_vdd - 0.11}] [expr {$first + 0.15}] [expr {$leg_vdd + 0.11}] [expr {$last - 0.15}]

# PRE line through every MS gate, down to its contact under the last dummy
set y_pre1 [expr {$leg_y([expr {$nrow - 1}]) - $W(ML) / 2 - 0.18 - 0.23}]
rect poly $pre_x1 [expr {$y_pre1 - 0.15}] $pre_x2 [expr {$leg_y(0) + $W(ML) / 2 + 0.18}]
cut  pc   [expr {($pre_x1 + $pre_x2) / 2}] $y_pre1
hline $y_pre1
stack $s_pre $y_pre1

# ---- base precharge, vertical on the right: RBL | MBS (PRE) | NB | MB (gate VDD) | VDD
set xb 3.20
set w2 [expr {$W(MB) / 2}]
set yr -0.80                                     ;# RBL contact
rect ndiff [expr {$xb - 0.15}] [expr {$yr - 0.15}] [expr {$xb + 0.15}] [expr {$yr + 0.15}]
cut  ndc   $xb $yr
rect m1    2.395 [expr {$yr - 0.15}] [expr {$xb + 0.15}] [expr {$yr + 0.15}]
set ys1 [expr {$yr - 0.22}]
set ys2 [expr {$ys1 - $L(MBS)}]
set yb1 [expr {$ys2 - 0.18}]
set yb2 [expr {$yb1 - $L(MB)}]
set yv  [expr {$yb2 - 0.22}]                     ;# VDD contact
rect ndiff [expr {$xb - $w2}] $yv [expr {$xb + $w2}] [expr {$yr - 0.15}]
rect ndiff [expr {$xb - 0.15}] [expr {$yv - 0.15}] [expr {$xb + 0.15}] [expr {$yv + 0.15}]
cut  ndc   $xb $yv
rect poly  [expr {$xb - $w2 - 0.18}] $ys2 [expr {$xb + $w2 + 0.18}] $ys1   ;# MBS
rect poly  $pre_x1 $ys2 [expr {$xb - $w2 - 0.18}] $ys1                    ;# to the PRE line
rect poly  [expr {$xb - $w2 - 0.18}] $yb2 [expr {$xb + $w2 + 0.18}] $yb1   ;# MB
set ygb [expr {$yv + 0.46}]
rect poly  2.755 [expr {$ygb - 0.15}] [expr {$xb - $w2}] [expr {$ygb + 0.15}]
cut  pc    2.905 $ygb
rect m1    2.805 [expr {$yv - 0.15}] 3.005 [expr {$ygb + 0.13}]
set y_vddsa $yv
hline $y_vddsa
rect m1 0 [expr {$yv - 0.15}] $cell_w [expr {$yv + 0.15}]                 ;# VDDSA rail
v1pad $leg_vdd $y_vddsa
v1pad $s_vdd $y_vddsa
rect m2 [expr {$leg_vdd - 0.11}] [expr {$last - 0.15}] [expr {$leg_vdd + 0.11}] $y_vddsa

# ---- transfer gates: RBL | MN3B (PRE) | X over RBL | MN3 (PRE) | X
set yA2 [expr {$y_pre1 - 0.105 - 0.18 - 0.15}]
strip n [expr {$s_rbl - 0.15}] $yA2 [list {c RBLA2} [list s [expr {max(0, 0.46 - $L(MN3B))}]] [list g MN3B $L(MN3B) $W(MN3B)] {c XA2}]
# MN3B's gate end reaches the PRE line's contact pad
set yA [expr {$yA2 - $W(MN3B) / 2 - 0.43 - $W(MN3) / 2}]
strip n [expr {$s_rbl - 0.15}] $yA [list {c RBLA} [list s [expr {max(0, 0.46 - $L(MN3))}]] [list g MN3 $L(MN3) $W(MN3)] {c XA}]
rect poly [lindex $pos(MN3B) 0] [expr {$yA + $W(MN3) / 2}] [lindex $pos(MN3B) 1] [expr {$yA2 - $W(MN3B) / 2}]
foreach y [list $yA2 $yA] { via1 $s_rbl $y; via1 $s_x $y }

# ---- input inverter pull-down: VSS | MN2 (SAEN) | NS | MN1 (RBL) | X
set yB [expr {$y_vddsa - 0.15 - 0.18 - 0.105 - 0.08 - $W(MN1) / 2 - 0.22}]
strip n 0.15 $yB [list {c VSSB} [list g MN2 $L(MN2) $W(MN2)] [list g MN1 $L(MN1) $W(MN1)] [list s [expr {max(0, 1.0 - $L(MN1))}]] {c XB}]
set yp [expr {$yB + $W(MN1) / 2 + 0.22}]
gate_contact MN1 $yB $yp $s_rbl
v1pad $s_rbl $yp
set y_saen [expr {$yB - $W(MN1) / 2 - 0.30}]
gate_contact MN2 $yB $y_saen
hline $y_saen
via1 $s_x $yB
stack $s_vss $yB

# ---- output pull-down: VSS | MN7 (PREB) | NS6 | MN6 (X) | SAO
set y_xj [expr {$y_saen - 0.15 - 0.18 - 0.15}]     ;# clear of SAEN's poly pad
set yC [expr {$y_xj - 0.105 - 0.18 - 0.15}]
strip n 0.15 $yC [list {c VSSC} [list g MN7 $L(MN7) $W(MN7)] [list g MN6 $L(MN6) $W(MN6)] [list s [expr {max(0, 0.26 - $L(MN6))}]] {c SAOC}]
gate_contact MN6 $yC $y_xj [expr {[lindex $pos(MN6) 0] + 0.15}]
rect m1 [expr {[lindex $pos(MN6) 0] - 0.1}] [expr {$y_xj - 0.08}] $s_x [expr {$y_xj + 0.08}]
v1pad $s_x $y_xj
set y_preb1 [expr {$yC - 0.15 - 0.18 - 0.08}]
gate_contact MN7 $yC $y_preb1 [expr {[lindex $pos(MN7) 1] - 0.15}]
hline $y_preb1
stack $s_preb $y_preb1
via1 $s_sao $yC
stack $s_vss $yC

# ---- N-well tie on VDDSA
set nw_top [expr {$yC - 0.15 - 0.31}]
set yt [expr {$nw_top - 0.24 - 0.15}]
rect nsd 0.30 [expr {$yt - 0.15}] 3.32 [expr {$yt + 0.15}]
for {set x 0.45} {$x < 3.2} {set x [expr {$x + 0.34}]} { cut nsc $x $yt }
rect m1 0 [expr {$yt - 0.13}] $cell_w [expr {$yt + 0.13}]
v1pad $s_vdd $yt

# ---- feedback and input pull-up: RBL | MP3 (PREB) | X
set yD [expr {$yt - 0.15 - 0.33 - 0.15}]
strip p [expr {$s_rbl - 0.15}] $yD [list {c RBLD} [list s [expr {max(0, 0.46 - $L(MP3))}]] [list g MP3 $L(MP3) $W(MP3)] {c XD}]
set y_preb2 [expr {$yD - 0.15 - 0.18 - 0.08}]
gate_contact MP3 $yD $y_preb2
hline $y_preb2
stack $s_preb $y_preb2
via1 $s_rbl $yD
via1 $s_x $yD

# ---- VDD | MP1 (RBL) | X
set yp [expr {$y_preb2 - 0.08 - 0.18 - 0.105}]
set yE [expr {$yp - 0.37}]
strip p [expr {$s_vdd - 0.15}] $yE [list {c VDDE} [list s [expr {max(0, 1.44 - $L(MP1))}]] [list g MP1 $L(MP1) $W(MP1)] {c XE}]
gate_contact MP1 $yE $yp $s_rbl
v1pad $s_rbl $yp
via1 $s_vdd $yE
via1 $s_x $yE

# ---- VDD | MP5 (PRE) | F | MP4 (SAO) | X
set yp [expr {$yE - 0.15 - 0.18 - 0.105}]
set yF [expr {$yp - 0.37}]
strip p [expr {$s_vdd - 0.15}] $yF [list {c VDDF} [list g MP5 $L(MP5) $W(MP5)] [list g MP4 $L(MP4) $W(MP4)] [list s [expr {max(0, 1.26 - $L(MP5) - $L(MP4))}]] {c XF}]
gate_contact MP4 $yF $yp [expr {[lindex $pos(MP5) 1] + 0.33}]
v1pad $s_sao $yp
rect m1 [expr {$s_sao - 0.15}] [expr {$yp - 0.105}] [expr {[lindex $pos(MP5) 1] + 0.48}] [expr {$yp + 0.105}]
set y_pre2 [expr {$yF - 0.15 - 0.18 - 0.08}]
gate_contact MP5 $yF $y_pre2 [expr {[lindex $pos(MP5) 1] - 0.15}]
hline $y_pre2
stack $s_pre $y_pre2
via1 $s_vdd $yF
via1 $s_x $yF

# ---- output pull-up: VDD | MP6 (X) | SAO
set yG [expr {$y_pre2 - 0.08 - 0.18 - 0.15}]
strip p [expr {$s_vdd - 0.15}] $yG [list {c VDDG} [list g MP6 $L(MP6) $W(MP6)] [list s [expr {max(0, 0.13 - $L(MP6))}]] {c SAOG}]
set y_xj2 [expr {$yG - 0.15 - 0.18 - 0.105}]
gate_contact MP6 $yG $y_xj2
rect m1 [expr {[lindex $pos(MP6) 0] - 0.1}] [expr {$y_xj2 - 0.08}] $s_x [expr {$y_xj2 + 0.08}]
v1pad $s_x $y_xj2
via1 $s_vdd $yG
via1 $s_sao $yG
set sa_bottom [expr {$y_xj2 - 0.6}]
rect nwell 0 [expr {$y_xj2 - 0.4}] $cell_w $nw_top

# ---- tracks
rect m2 [expr {$s_rbl - 0.11}] [expr {$yE + 0.37 - 0.105}] [expr {$s_rbl + 0.11}] [expr {$last - 1.0}]
rect m2 [expr {$s_rbl - 0.11}] [expr {$last - 1.22}] [expr {$leg_rbl + 0.11}] [expr {$last - 1.0}]
rect m2 [expr {$leg_rbl - 0.11}] [expr {$last - 1.22}] [expr {$leg_rbl + 0.11}] $yr
rect m2 [expr {$s_x - 0.11}] $y_xj2 [expr {$s_x + 0.11}] $yA2
rect m2 [expr {$s_vdd - 0.11}] $yG [expr {$s_vdd + 0.11}] $y_vddsa
rect m2 [expr {$s_sao - 0.11}] $sa_bottom [expr {$s_sao + 0.11}] $yC
rect m2 [expr {$s_vss - 0.11}] $yC [expr {$s_vss + 0.11}] $yB
rect m3 [expr {$s_vss - 0.11}] [expr {$yC - 0.15}] [expr {$s_vss + 0.11}] -0.17
rect m3 [expr {$s_pre - 0.11}] [expr {$y_pre2 - 0.15}] [expr {$s_pre + 0.11}] [expr {$y_pre1 + 0.15}]
rect m3 [expr {$s_preb - 0.11}] [expr {$y_preb2 - 0.15}] [expr {$s_preb + 0.11}] [expr {$y_preb1 + 0.15}]

# RBL and VSS from the array: jogs under its lower tie row
via1 $leg_rbl $yr
rect m2 [expr {$x_rbl - 0.11}] [expr {$yr - 0.16}] [expr {$leg_rbl + 0.11}] [expr {$yr + 0.16}]
rect m2 [expr {$x_rbl - 0.11}] [expr {$yr - 0.16}] [expr {$x_rbl + 0.11}] 0
rect m2 [expr {$s_vss - 0.15}] -0.43 [expr {$x_vssa + 0.11}] -0.21
rect m2 [expr {$x_vssa - 0.11}] -0.43 [expr {$x_vssa + 0.11}] 0
via2 $s_vss -0.32
save sense_amp

# ------------------------------------------------------------------------------------------
# Column: array over the sense amplifier, ports labelled on metal
# ------------------------------------------------------------------------------------------
load column -force
place array16 0 0

# word lines on Metal1 at the left edge; odd cells are mirrored
for {set p 0} {$p < 8} {incr p} {
    set y0 $pair_y($p)
    set y1 [expr {$y0 + 2 * $cell_h}]
    set even [expr {2 * $p}]
    set odd  [expr {2 * $p + 1}]
    pin RWL$even m1 0 [expr {$y0 + 0.16}] 0.30 [expr {$y0 + 0.32}]
    pin WWL$even m1 0 [expr {$y0 + 0.90}] 0.30 [expr {$y0 + 1.06}]
    pin RWL$odd  m1 0 [expr {$y1 - 0.32}] 0.30 [expr {$y1 - 0.16}]
    pin WWL$odd  m1 0 [expr {$y1 - 1.06}] 0.30 [expr {$y1 - 0.90}]
}

# write bit lines and the cells' supply at the top end
set yt $array_h
foreach {name x} [list WBL $x_wbl WBLB $x_wblb VDD $x_vdd] {
    pin $name m2 [expr {$x - $trk_w / 2}] [expr {$yt - 0.5}] [expr {$x + $trk_w / 2}] $yt
}
pin VSS m2 [expr {$x_vssa - $trk_w / 2}] [expr {$yt - 0.5}] [expr {$x_vssa + $trk_w / 2}] $yt
