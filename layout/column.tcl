# ------------------------------------------------------------------------------------------
# column.tcl    One read column: sixteen 8T cells, sense amplifier
# ------------------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# Writes build/layout/*.mag and build/layout/column.gds. Units are um on a 5 nm grid.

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
set x_vssb  2.75    ;# ties only at the tie rows: kept 0.85 from RBL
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
# Every device comes from this table, in drawing order. A MOS's two diffusion ends are
# alike, so each row names them as drawn: a leg's left and right contact, a stage's top and
# bottom contact. "leg N" is row N of the leg stack (one unit a row, gate across the column,
# a dummy row above and below); "stage" devices follow below it, one a row, gate along the
# column. A net with no track joins two neighbouring stages in Metal1 (NS, NKA, NKB, ND, NS6, F); a
# change of type draws tie rows between them. RBL's devices come first and the rest below
# them, so that RBL ends at MP1's gate.
#      name  type W     L     end-a  gate   end-b  place
set sa_devices {
    ML20  n  0.15  2.5   RBL    TRIM2  D      {leg 1}
    ML10  n  0.15  2.5   RBL    TRIM1  D      {leg 2}
    ML21  n  0.15  2.5   RBL    TRIM2  D      {leg 3}
    ML00  n  0.15  2.5   RBL    TRIM0  D      {leg 4}
    ML22  n  0.15  2.5   RBL    TRIM2  D      {leg 5}
    ML11  n  0.15  2.5   RBL    TRIM1  D      {leg 6}
    ML23  n  0.15  2.5   RBL    TRIM2  D      {leg 7}
    MPH   p  0.15  0.13  D      PREB   VDD    stage
    MDS1  n  1.0   0.13  D      PRE    ND     stage
    MDS2  n  1.0   0.13  ND     PREB   VSS    stage
    MN2   n  0.15  0.7   VSS    SAEN   NS     stage
    MN1   n  1.0   0.5   NS     RBL    X      stage
    MN3B  n  0.3   0.13  X      PRE    RBL    stage
    MNS1A n  1.0   0.13  RBL    PRE    NKA    stage
    MNS2A n  1.25  0.13  NKA    PREB   VSS    stage
    MNS2B n  1.25  0.13  VSS    PREB   NKB    stage
    MNS1B n  1.0   0.13  NKB    PRE    RBL    stage
    MP3   p  0.3   0.13  RBL    PREB   X      stage
    MP1   p  0.15  0.7   X      RBL    VDD    stage
    MP6   p  0.15  0.13  SAO    X      VDD    stage
    MP5   p  0.3   0.13  VDD    PRE    F      stage
    MP4   p  0.3   0.13  F      SAO    X      stage
    MN7   n  0.6   0.13  VSS    PREB   NS6    stage
    MN6   n  0.6   0.13  NS6    X      SAO    stage
}

# Metal3 tracks (centres). RBL runs between VSS and VDD (whose track starts at the N-well),
# the clock lines two tracks away; the trim lines stop at the foot of the leg stack and X,
# SAO and PREB take their places below. Each track runs from its highest to its lowest via.
array set track {
    TRIM0 0.25   X    0.25
    TRIM2 0.825  SAO  0.825
    VSS   1.35
    RBL   1.905
    VDD   2.46
    TRIM1 2.94   PREB 2.94
    PRE   3.42
}
set t_vss $track(VSS)
set t_vdd $track(VDD)
set t_rbl $track(RBL)
set strap_net D        ;# the legs' common end: a Metal1 strap at the right edge down to MPH
set strap_x   3.33     ;# its centre below the leg stack, clear of the tie rows' Metal1
set pin_nets  {SAEN}   ;# gates pinned on their own Metal2 stub

# a kit device with its lower left corner at x y, turned a quarter clockwise
proc dev {name type w l x y} {
    box 0 60um 0 60um
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    clockwise 90
    select cell $name
    move to [snap $x]um [snap $y]um
    select clear
}
# a kit device as drawn (gate across the column, contacts left and right); returns its size
proc dev_flat {name type w l x y} {
    box 0 60um 0 60um
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    move to [snap $x]um [snap $y]um
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
# height of a turned device: contact ends 0.34 (0.37 where the diffusion widens round a
# contact of a 0.15 device), and the PMOS's N-well 0.31 beyond
proc dev_h {type w l} {
    set h [expr {$w < 0.3 ? $l + 0.74 : $l + 0.68}]
    return [expr {$type eq "n" ? $h : $h + 0.62}]
}
proc term {name t} {
    goto $name/$t
    lassign [box values] x y
    return [list $x $y]
}

# via1 with its Metal1 pad (0.30 x 0.22) and a Metal2 landing
proc v1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
}
# via1 on a Metal1 strap, its pad along the strap (0.22 x 0.30)
proc v1s {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    via1 $x $y
    rect m2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
}
# via2 onto a Metal3 track
proc v2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    via2 $x $y
    rect m3 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
}
# Metal2 line at y from x1 to x2
proc h2 {y x1 x2} {
    set a [expr {min($x1, $x2) - 0.15}]
    set b [expr {max($x1, $x2) + 0.15}]
    if {$b - $a < 0.66} { set a [expr {$b - 0.66}] }   ;# Metal2 area
    rect m2 $a [expr {$y - 0.11}] $b [expr {$y + 0.11}]
}
# Metal3 track from y1 to y2
proc t3 {x y1 y2} {
    rect m3 [expr {$x - 0.11}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.11}] [expr {max($y1, $y2) + 0.15}]
}

# contact stub up (drain) or down (source) by 0.30 to a via1; returns the via's centre
proc stub {name t {dy 0.30}} {
    lassign [term $name $t] x y
    set yv [expr {$t eq "D" ? $y + $dy : $y - $dy}]
    rect m1 [expr {$x - 0.15}] [expr {min($y, $yv)}] [expr {$x + 0.15}] [expr {max($y, $yv)}]
    v1 $x $yv
    return [list $x $yv]
}
# gate arm to the right by dx (0 puts the via on the gate contact's own strip)
proc arm {name {dx 0.45} {dy 0}} {
    lassign [term $name G] x y
    set y [expr {$y + $dy}]
    if {$dx > 0} { rect m1 $x [expr {$y - 0.08}] [expr {$x + $dx}] [expr {$y + 0.08}] }
    v1 [expr {$x + $dx}] $y
    return [list [expr {$x + $dx}] $y]
}
# a via's Metal2 to its net: across to the net's Metal3 track, or down onto the strap
proc to_net {p net} {
    global track strap_net strap_x strap_y hi lo
    lassign $p x y
    if {$net eq $strap_net} {
        h2 $y $x $strap_x
        v1s $strap_x $y
        set strap_y [expr {min($strap_y, $y)}]
        return
    }
    set xt $track($net)
    h2 $y $x $xt
    v2 $xt $y
    if {![info exists lo($net)] || $y < $lo($net)} { set lo($net) $y }
    if {![info exists hi($net)] || $y > $hi($net)} { set hi($net) $y }
}
# drain of the lower device to the source of the upper one, in Metal1
proc chain {upper lower} {
    lassign [term $upper S] x1 y1
    lassign [term $lower D] x2 y2
    # the jog runs along the upper contact, clear of the lower device's gate strip
    rect m1 [expr {min($x1, $x2) - 0.08}] [expr {$y1 - 0.29}] [expr {max($x1, $x2) + 0.08}] $y1
    rect m1 [expr {$x2 - 0.08}] $y2 [expr {$x2 + 0.08}] $y1
}

load sense_amp -force

# ---- the table, split
set legs {}
set stages {}
foreach {name type w l na gn nb place} $sa_devices {
    if {[lindex $place 0] eq "leg"} {
        lappend legs [list [lindex $place 1] $name $type $w $l $na $gn $nb]
    } else {
        lappend stages [list $name $type $w $l $na $gn $nb]
    }
}
set legs [lsort -integer -index 0 $legs]
set n_legs [llength $legs]
for {set r 1} {$r <= $n_legs} {incr r} {
    if {[lindex $legs [expr {$r - 1}] 0] != $r} { error "leg rows must run 1..$n_legs without gaps" }
}
lassign [lrange [lindex $legs 0] 2 end] leg_type leg_w leg_l rbl_net - d_net
foreach leg $legs {
    lassign $leg - name type w l na gn nb
    if {$na ne $rbl_net || $nb ne $d_net} { error "$name: every leg joins $rbl_net and $d_net" }
    if {$type ne $leg_type || $w != $leg_w || $l != $leg_l} { error "$name: the leg units differ" }
}

# ---- leg stack: rows 1..n_legs are the units, rows 0 and n_legs + 1 dummies on VSS
# The units' left ends join on a Metal1 strap (RBL), their right ends on another (D). RBL
# comes down on the array's Metal2 track into the strap in the first row whose gate line
# runs to the right, and leaves it on Metal3 in the last such row.
set y_stack   -0.40    ;# top of the upper dummy row
set row_gap   0.20     ;# poly to poly between rows
set strap_y   0
set dummies   0
set rows      {}
for {set r 0} {$r <= $n_legs + 1} {incr r} {
    if {$r == 0 || $r == $n_legs + 1} {
        set name MLD$dummies
        incr dummies
        lappend rows [list $name $leg_type $leg_w $leg_l VSS VSS VSS]
    } else {
        lappend rows [lrange [lindex $legs [expr {$r - 1}]] 1 end]
    }
}
set ytop $y_stack
set jogs {}
foreach row $rows {
    lassign $row name type w l na gn nb
    # the unit's size decides the row's pitch and where it sits across the column
    set size [dev_flat $name $type $w $l 0 60]
    lassign $size len hgt
    set x0 [expr {($cell_w - $len) / 2}]
    select cell $name
    move to [snap $x0]um [snap [expr {$ytop - $hgt}]]um
    select clear
    lassign [term $name D] xl yc
    lassign [term $name S] xr -
    lassign [term $name G] xg yg
    set rbl_x   [expr {$xl - 0.05}]
    set d_leg_x [expr {$xr + 0.05}]
    if {$na eq "VSS"} {
        # dummy: both contacts up to the gate contact's strip, one via down to VSS
        rect m1 [expr {$xl - 0.13}] [expr {$yc - 0.08}] [expr {$xl + 0.13}] [expr {$yg + 0.08}]
        rect m1 [expr {$xr - 0.13}] [expr {$yc - 0.08}] [expr {$xr + 0.13}] [expr {$yg + 0.08}]
        rect m1 [expr {$xl - 0.13}] [expr {$yg - 0.08}] [expr {$xr + 0.13}] [expr {$yg + 0.08}]
        v1 $t_vss $yg
        to_net [list $t_vss $yg] VSS
    } else {
        # the gate's via near its track, its pad 0.22 clear of the contacts' Metal1
        set xv [expr {max($xl + 0.50, min($xr - 0.50, $track($gn)))}]
        v1 $xv $yg
        to_net [list $xv $yg] $gn
        lappend strap_rows $yc
        if {$xv > $t_rbl + 0.51} { lappend jogs $yc }
    }
    set y_row_bottom [expr {$ytop - $hgt}]
    set ytop [expr {$y_row_bottom - $row_gap}]
}
if {[llength $jogs] == 0} { error "no leg row leaves room for RBL's Metal2 jog" }
set y_jog_top [lindex $jogs 0]
set y_jog_low [lindex $jogs end]
set y_unit_top [lindex $strap_rows 0]
set y_unit_low [lindex $strap_rows end]
rect m1 [expr {$rbl_x - 0.08}] $y_unit_low [expr {$rbl_x + 0.08}] $y_unit_top
rect m1 [expr {$d_leg_x - 0.08}] $y_unit_low [expr {$d_leg_x + 0.08}] $y_unit_top
foreach yj [lsort -unique [list $y_jog_top $y_jog_low]] {
    v1s $rbl_x $yj
    h2 $yj $rbl_x $t_rbl
}
v2 $t_rbl $y_jog_low
set lo(RBL) $y_jog_low
set hi(RBL) $y_jog_low
# D passes the lower dummy on Metal2 and goes on down as a Metal1 strap at strap_x
set y_strap_top [expr {$y_row_bottom - 0.20}]
v1s $d_leg_x $y_unit_low
rect m2 [expr {$d_leg_x - 0.11}] $y_strap_top [expr {$d_leg_x + 0.11}] $y_unit_low
if {$d_leg_x != $strap_x} {
    rect m2 [expr {min($d_leg_x, $strap_x) - 0.11}] [expr {$y_strap_top - 0.15}] \
        [expr {max($d_leg_x, $strap_x) + 0.11}] [expr {$y_strap_top + 0.15}]
}
v1s $strap_x $y_strap_top
set strap_y $y_strap_top
set y_legs_end [expr {$y_row_bottom - 0.70}]    ;# the first stage's upper Metal2 line
set y_trim_end [expr {$y_legs_end + 0.75}]

# ---- stages below the legs, one device a row
# Each device's top contact sits 0.30 under a Metal2 line: its own, or the line of the
# device above where the nets agree; a net with no track is a Metal1 chain to the next.
set x_con 1.29                        ;# every stage's contacts on one line
set y [expr {$y_legs_end - 0.30}]     ;# next top contact
set prev ""
set shared ""                         ;# net of the last bottom line
set last_type n
set wells {}
# a tie row across the column on its net's track; its Metal1 stops short of the D strap
proc tie_row {implant contact y net} {
    global track
    rect $implant 0.24 [expr {$y - 0.15}] 3.38 [expr {$y + 0.15}]
    for {set x 0.45} {$x < 2.9} {set x [expr {$x + 0.34}]} { cut $contact $x $y }
    rect m1 0.10 [expr {$y - 0.13}] 2.98 [expr {$y + 0.13}]
    via1 $track($net) $y
    h2 $y $track($net) [expr {$track($net) + 0.36}]
    to_net [list $track($net) $y] $net
}
set n_st [llength $stages]
for {set i 0} {$i < $n_st} {incr i} {
    lassign [lindex $stages $i] name type w l dn gn sn
    if {$type ne $last_type} {
        if {$prev ne ""} { error "$prev: a Metal1 chain cannot cross a well edge" }
        if {$type eq "p"} {
            # substrate tie, then the N-well with its own tie
            set yt [expr {$y - 0.2}]
            tie_row psd psc $yt VSS
            set yn [expr {$yt - 1.2}]
            tie_row nsd nsc $yn VDD
            set nw_top [expr {$yn + 0.5}]
            set y [expr {$yn - 1.0}]
        } else {
            # the N-well ends under the last PMOS, then a substrate tie
            set nw_bottom [expr {$y + 0.30}]
            lappend wells [list $nw_bottom $nw_top]
            set yt [expr {$nw_bottom - 0.70}]
            tie_row psd psc $yt VSS
            set y [expr {$yt - 0.80}]
        }
        set shared ""
        set last_type $type
    }
    if {$prev eq "" && $dn eq $shared} { set y [expr {$y + 0.50}] }
    set h [dev_h $type $w $l]
    # place by the top contact: it sits 0.15 (NMOS) or 0.46 (PMOS, well included) under the top
    set inset [expr {$type eq "n" ? 0.15 : 0.46}]
    set y0 [expr {$y + $inset - $h}]
    dev $name $type $w $l 0 $y0
    set xd [lindex [term $name D] 0]
    select cell $name
    move to [snap [expr {$x_con - $xd}]]um [snap $y0]um
    select clear
    if {$prev ne ""} {
        chain $prev $name
    } else {
        to_net [stub $name D] $dn
    }
    if {$gn in $pin_nets} {
        set p [arm $name 0.45]
        h2 [lindex $p 1] [lindex $p 0] [expr {[lindex $p 0] + 0.36}]
        set pin_at($gn) $p
    } else {
        to_net [arm $name 0.45] $gn
    }
    lassign [term $name S] xs ys
    set next [lindex $stages [expr {$i + 1}]]
    if {![info exists track($sn)] && $sn ne $strap_net} {
        # a local net: the next device's top contact, in Metal1
        if {[lindex $next 4] ne $sn || [lindex $next 1] ne $type} { error "$name: $sn has no track and no neighbour" }
        set y [expr {$ys - 0.45 - 0.30}]
        set prev $name
        set shared ""
    } else {
        to_net [stub $name S] $sn
        set y [expr {$ys - 1.10}]
        set prev ""
        set shared $sn
    }
}
set sa_bottom [expr {$y + 0.3}]
if {$last_type eq "p"} { lappend wells [list $sa_bottom $nw_top] }
foreach w $wells { rect nwell 0 [lindex $w 0] $cell_w [lindex $w 1] }
# the D strap from the leg stack down to its last device
rect m1 [expr {$strap_x - 0.08}] $strap_y [expr {$strap_x + 0.08}] $y_strap_top

# ---- Metal3 tracks, from their highest to their lowest via; the ports run on to the edge
set lo(VSS) $sa_bottom
set lo(VDD) $sa_bottom
set lo(SAO) $sa_bottom
foreach n {TRIM0 TRIM1 TRIM2} { set lo($n) $y_trim_end }
foreach n [array names lo] {
    t3 $track($n) $hi($n) $lo($n)
}
# two nets on one track must not meet
foreach a [array names lo] {
    foreach b [array names lo] {
        if {$a ne $b && $track($a) == $track($b) && $lo($a) <= $hi($b) + 0.51 && $hi($a) >= $lo($b) - 0.51} {
            error "tracks $a and $b overlap at x = $track($a)"
        }
    }
}

# RBL on the array's Metal2 track down into the strap; the array's VSS track down to the
# upper dummy's via
rect m2 [expr {$x_rbl - 0.11}] [expr {$y_jog_top - 0.11}] [expr {$x_rbl + 0.11}] 0
rect m2 [expr {$x_vssa - 0.11}] $hi(VSS) [expr {$x_vssa + 0.11}] 0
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

# sense amplifier under the array
place sense_amp 0 0
foreach {name net} {VDDSA VDD VSS VSS SAO SAO} {
    set x $track($net)
    pin $name m3 [expr {$x - 0.11}] [expr {$sa_bottom - 0.15}] [expr {$x + 0.11}] [expr {$sa_bottom + 0.35}]
}
foreach name {PRE PREB} {
    set x $track($name)
    pin $name m3 [expr {$x - 0.11}] [expr {$lo($name) - 0.15}] [expr {$x + 0.11}] [expr {$lo($name) + 0.35}]
}
foreach name {TRIM0 TRIM1 TRIM2} {
    set x $track($name)
    set yb [expr {$y_trim_end - 0.15}]
    pin $name m3 [expr {$x - 0.11}] $yb [expr {$x + 0.11}] [expr {$yb + 0.5}]
}
lassign $pin_at(SAEN) xs ys
pin SAEN m2 [expr {$xs - 0.15}] [expr {$ys - 0.11}] [expr {$xs + 0.51}] [expr {$ys + 0.11}]
# the read bit line, named for probes and for the coupling extraction
rect m2 [expr {$x_rbl - 0.11}] -0.3 [expr {$x_rbl + 0.11}] 0
label RBL c m2
save column
writeall force
gds write column.gds
quit -noprompt
