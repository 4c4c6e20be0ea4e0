drc off
crashbackups stop
cellname create mim_unit
load mim_unit
tech unlock *

# one c1 unit alone, its size read from the netlist
set handle [open [file join [file dirname [file normalize [info script]]] .. cells coquad_int1.spice]]
regexp -line {^xcp0 .* w=(\S+) l=(\S+)} [read $handle] -> unit_w unit_l
close $handle

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c0 w $unit_w l $unit_l
save mim_unit
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice
quit -noprompt
