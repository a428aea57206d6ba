# ------------------------------------------------------------------------------------------
# rbl_coupling.tcl    Two drawn columns side by side, extracted (C only)
# ------------------------------------------------------------------------------------------
# Run from the project root, after make column (make rbl_coupling).
set pitch 3.62     ;# column pitch, as layout/column.tcl
set x_rbl 1.905    ;# RBL's Metal2 track centre
file mkdir build/layout/pair
cd build/layout/pair
drc off
gds read ../column.gds
load column_pair -force
box 0 0 0 0
getcell column child 0 0 parent 0 0
box 0 0 0 0
getcell column child 0 0 parent ${pitch}um 0
select top cell
expand
flatten column_pair_flat
load column_pair_flat

# the columns' own labels would name both bit lines alike: only the two RBLs are named
select top cell
erase labels
foreach {name x} [list RBL_L $x_rbl RBL_R [expr {$pitch + $x_rbl}]] {
    box [expr {$x - 0.05}]um -0.2um [expr {$x + 0.05}]um -0.1um
    label $name c m2
}
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o column_pair.spice
quit -noprompt
