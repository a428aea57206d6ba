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
# The kit's own devices (magic::gencell), each turned so that its gate runs along the
# column: drain contact on top, source below, gate contact to the right. Metal1 stays
# inside a device and its stubs, Metal2 runs across to the tracks, Metal3 runs down.

# Metal3 tracks (centres); the legs and the stages below share three of them. RBL runs
# between the two supplies: PREB beside it would kick RBL up as PRE falls.
set t_trim0 0.25    ;# legs: TRIM0
set t_x     0.25    ;# below the legs: X
set t_trim2 0.825
set t_sao   0.825
set t_vss   1.35
set t_rbl   1.905
set t_vdd   2.46    ;# VDDSA
set t_trim1 2.94
set t_preb  2.94
set t_pre   3.42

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
# a terminal to its net's Metal3 track
proc to_track {p xt} {
    global lowest
    lassign $p x y
    h2 $y $x $xt
    v2 $xt $y
    if {![info exists lowest($xt)] || $y < $lowest($xt)} { set lowest($xt) $y }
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

# ---- trim legs: VDDSA | ML (TRIMk) | N | MS (PRE) | RBL, turned, two a row
# Units 1:2:4 on a 4 x 2 grid about one centre; its eighth place (on VDDSA) and a row above
# and below the grid (on VSS) are dummy followers with drain, gate and source tied.
set leg_w      0.5
set leg_l      1.2
set sw_w       0.15
set sw_l       0.5
set leg_x      {0.105 1.50}
set leg_pitch  4.30
set y_dummy    -1.16    ;# top of the upper dummy row, clear of the junction vias
set y_legs     -3.86
set leg_grid   {{2 1} {0 2} {2 d} {1 2}}
set trim_track [list $t_trim0 $t_trim1 $t_trim2]
set unit_count {0 0 0}
set dummies    0

# a dummy follower with every terminal on one track; the gate's via sits on its strip at dy
proc dummy {x ytop dy track} {
    global leg_w leg_l dummies
    set name MLD$dummies
    incr dummies
    dev $name n $leg_w $leg_l $x [expr {$ytop - [dev_h n $leg_w $leg_l]}]
    set d [stub $name D]
    set g [arm $name 0 $dy]
    set s [stub $name S]
    foreach p [list $d $g $s] { to_track $p $track }
    return [lindex $s 1]
}
# a row of two dummies; returns the y of its lowest Metal2 line
proc dummy_row {ytop} {
    global leg_x
    global t_vss
    foreach x $leg_x { set y [dummy $x $ytop 0 $t_vss] }
    return $y
}

dummy_row $y_dummy
for {set r 0} {$r < 4} {incr r} {
    set ytop [expr {$y_legs - $r * $leg_pitch}]
    set vdd_x {}
    for {set c 0} {$c < 2} {incr c} {
        set x   [lindex $leg_x $c]
        set bit [lindex $leg_grid $r $c]
        if {$bit eq "d"} {
            # in the grid on VDDSA: its drain shares the row's VDDSA line
            dummy $x $ytop 0.25 $t_vdd
            continue
        }
        set ml ML$bit[lindex $unit_count $bit]
        set ms MS$bit[lindex $unit_count $bit]
        lset unit_count $bit [expr {[lindex $unit_count $bit] + 1}]
        dev $ml n $leg_w $leg_l $x [expr {$ytop - [dev_h n $leg_w $leg_l]}]
        set yms [expr {$ytop - [dev_h n $leg_w $leg_l] - 0.30 - [dev_h n $sw_w $sw_l]}]
        dev $ms n $sw_w $sw_l [expr {$x + 0.175}] $yms
        chain $ml $ms
        lappend vdd_x [lindex [stub $ml D] 0]
        set g_dy [expr {$c == 0 ? -0.25 : 0.25}]
        to_track [arm $ml 0.45 $g_dy] [lindex $trim_track $bit]
        set pre [arm $ms 0]
        set rbl [stub $ms S]
    }
    # one Metal2 line each for VDDSA, PRE and RBL across the row
    set y_vdd [expr {$ytop + 0.15}]
    set xs [lsort -real [concat $vdd_x $t_vdd]]
    h2 $y_vdd [lindex $xs 0] [lindex $xs end]
    v2 $t_vdd $y_vdd
    set y_pre [lindex $pre 1]
    h2 $y_pre [expr {[lindex $leg_x 0] + 0.735}] $t_pre
    v2 $t_pre $y_pre
    set y_rbl [lindex $rbl 1]
    h2 $y_rbl [expr {[lindex $leg_x 0] + 0.43}] [expr {max([lindex $rbl 0], $t_rbl)}]
    v2 $t_rbl $y_rbl
    set row_vdd($r) $y_vdd
}
set y_legs_end [expr {[dummy_row [expr {$y_rbl - 0.60}]] - 0.45}]   ;# next Metal2 line

# ---- base precharge, turned, right of the legs: RBL | MBS (PRE) | NB | MB (VDD) | VDDSA
# MBS's RBL line passes between the upper dummies' lines; MB's source reaches down to the
# last row's VDDSA line.
set x_lane 2.80
set y_lane -1.65
dev MBS n 0.15 0.5 $x_lane [expr {$y_lane - [dev_h n 0.15 0.5]}]
dev MB  n 0.15 12  $x_lane [expr {$y_lane - [dev_h n 0.15 0.5] - 0.30 - [dev_h n 0.15 12]}]
chain MBS MB
to_track [stub MBS D] $t_rbl
to_track [arm MBS 0] $t_pre
set y_pre_top [lindex [term MBS G] 1]
lassign [term MB S] xs ys
set p [stub MB S [expr {$ys - $row_vdd(3)}]]
h2 [lindex $p 1] $t_vdd [lindex $p 0]
lassign [term MB G] xg yg
rect m1 [expr {$xg - 0.08}] [expr {$row_vdd(1) - 0.11}] [expr {$xg + 0.08}] [expr {$row_vdd(1) + 0.11}]
v1 $xg $row_vdd(1)
h2 $row_vdd(1) $t_vdd $xg

# ---- stages below the legs, one device a row
# name type W L net-of-drain net-of-gate net-of-source; "-" joins the next device. Drain
# and source are the top and bottom contacts; the order lets a device's source share its
# Metal2 line with the next one's drain wherever the nets allow.
set stages {
    MN3B n 0.3  0.13 X     PRE  RBL
    MN3  n 0.6  0.4  RBL   PRE  X
    MN1  n 2.0  1.0  X     RBL  -
    MN2  n 0.15 0.7  -     SAEN VSS
    MN7  n 0.15 0.13 VSS   PREB -
    MN6  n 0.15 0.13 -     X    SAO
    tap  p 0    0    -     -    -
    MP3  p 0.15 0.13 RBL   PREB X
    MP1  p 0.15 0.7  X     RBL  VDDSA
    MP6  p 0.3  0.13 VDDSA X    SAO
    MP4  p 0.15 0.5  X     SAO  -
    MP5  p 0.15 0.13 -     PRE  VDDSA
}
array set track [list X $t_x PRE $t_pre RBL $t_rbl VSS $t_vss SAO $t_sao PREB $t_preb VDDSA $t_vdd]
set x_con 1.29                        ;# every stage's contacts on one line, MN1's clear of the edge
set y [expr {$y_legs_end - 0.30}]     ;# next drain contact
set prev ""
set shared ""                         ;# net of the last source line
foreach {name type w l dn gn sn} $stages {
    if {$name eq "tap"} {
        # substrate tie on VSS, then the N-well of the PMOS stages with its tie on VDDSA
        set yt [expr {$y - 0.2}]
        rect psd 0.24 [expr {$yt - 0.15}] 3.38 [expr {$yt + 0.15}]
        for {set x 0.45} {$x < 3.2} {set x [expr {$x + 0.34}]} { cut psc $x $yt }
        rect m1 0.10 [expr {$yt - 0.13}] 3.52 [expr {$yt + 0.13}]
        via1 $t_vss $yt; v2 $t_vss $yt; h2 $yt $t_vss $t_vss
        set yn [expr {$yt - 1.2}]
        set nw_top [expr {$yn + 0.5}]
        rect nsd 0.24 [expr {$yn - 0.15}] 3.38 [expr {$yn + 0.15}]
        for {set x 0.45} {$x < 3.2} {set x [expr {$x + 0.34}]} { cut nsc $x $yn }
        rect m1 0.10 [expr {$yn - 0.13}] 3.52 [expr {$yn + 0.13}]
        via1 $t_vdd $yn; v2 $t_vdd $yn; h2 $yn $t_vdd [expr {$t_vdd + 0.36}]
        set y [expr {$yn - 1.0}]
        set prev ""
        set shared ""
        continue
    }
    if {$prev eq "" && $dn eq $shared} { set y [expr {$y + 0.50}] }
    set h [dev_h $type $w $l]
    # place by the drain contact: it sits 0.15 (NMOS) or 0.46 (PMOS, well included) under the top
    set inset [expr {$type eq "n" ? 0.15 : 0.46}]
    set y0 [expr {$y + $inset - $h}]
    dev $name $type $w $l 0 $y0
    set xd [lindex [term $name D] 0]
    select cell $name
    move to [snap [expr {$x_con - $xd}]]um [snap $y0]um
    select clear
    if {$prev ne ""} { chain $prev $name }
    if {$dn ne "-"} { to_track [stub $name D] $track($dn) }
    if {$gn eq "SAEN"} {
        set saen [arm $name 0.45]
        h2 [lindex $saen 1] [lindex $saen 0] [expr {[lindex $saen 0] + 0.36}]
    } else {
        to_track [arm $name 0.45] $track($gn)
    }
    lassign [term $name S] xs ys
    if {$sn ne "-"} {
        to_track [stub $name S] $track($sn)
        set y [expr {$ys - 1.10}]
        set prev ""
        set shared $sn
    } else {
        set y [expr {$ys - 0.45 - 0.30}]
        set prev $name
        set shared ""
    }
}
set sa_bottom [expr {$y + 0.3}]
rect nwell 0 $sa_bottom $cell_w $nw_top

# ---- Metal3 tracks
t3 $t_vdd   $row_vdd(0) $sa_bottom
t3 $t_vss   -0.35 $sa_bottom
# RBL, PRE and PREB stop at their last device, the others run on to the ports
t3 $t_rbl   -0.50 $lowest($t_rbl)
t3 $t_pre   $y_pre_top $lowest($t_pre)
set y_trim_end [expr {$y_legs_end + 0.75}]
t3 $t_trim0 $row_vdd(0) $y_trim_end
t3 $t_trim1 $row_vdd(0) $y_trim_end
t3 $t_trim2 $row_vdd(0) $y_trim_end
t3 $t_x     $y_legs_end $sa_bottom
t3 $t_sao   $y_legs_end $sa_bottom
t3 $t_preb  $y_legs_end $lowest($t_preb)

# RBL and VSS up to the array's Metal2 tracks
rect m2 [expr {$x_rbl - 0.11}] -0.65 [expr {$x_rbl + 0.11}] 0
via2 $x_rbl -0.50
rect m2 [expr {$x_vssa - 0.11}] -0.50 [expr {$x_vssa + 0.11}] 0
via2 $x_vssa -0.35
rect m3 [expr {$x_vssa - 0.11}] -0.50 [expr {$x_vssa + 0.11}] -0.20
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
foreach {name x} [list VDDSA $t_vdd VSS $t_vss SAO $t_sao] {
    pin $name m3 [expr {$x - 0.11}] [expr {$sa_bottom - 0.15}] [expr {$x + 0.11}] [expr {$sa_bottom + 0.35}]
}
foreach {name x} [list PRE $t_pre PREB $t_preb] {
    pin $name m3 [expr {$x - 0.11}] [expr {$lowest($x) - 0.15}] [expr {$x + 0.11}] [expr {$lowest($x) + 0.35}]
}
foreach {name x} [list TRIM0 $t_trim0 TRIM1 $t_trim1 TRIM2 $t_trim2] {
    set yb [expr {$y_trim_end - 0.15}]
    pin $name m3 [expr {$x - 0.11}] $yb [expr {$x + 0.11}] [expr {$yb + 0.5}]
}
lassign $saen xs ys
pin SAEN m2 [expr {$xs - 0.15}] [expr {$ys - 0.11}] [expr {$xs + 0.51}] [expr {$ys + 0.11}]
# the read bit line, named for probes and for the coupling extraction
rect m2 [expr {$x_rbl - 0.11}] -0.3 [expr {$x_rbl + 0.11}] 0
label RBL c m2
save column
writeall force
gds write column.gds
quit -noprompt
