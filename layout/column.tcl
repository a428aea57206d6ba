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
for {set x 0.30} {$x < 3.4} {set x [expr {$x + 0.34}]} { cut psc $x 0.17 }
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
