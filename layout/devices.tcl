# cw_core device cells from the kit's own generators, written as one GDS
# Each device sits in a holder cell of a fixed name, which core.py places.

proc device {name generator args} {
    load $name
    box 0 0 0 0
    eval magic::gencell sky130::$generator device $args
}

# mirror units, gate contact on the far side for the dummies
device unit_n sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 0 topc 1 botc 0
device dummy_n sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 0 topc 0 botc 1
device reference_lvt sky130_fd_pr__nfet_01v8_lvt w 0.42 l 4 nf 1 guard 0

# steering
device switch_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
device cascode_lvt sky130_fd_pr__nfet_01v8_lvt w 4 l 1 nf 1 guard 0

# reset, in its own well ring
device reset_p sky130_fd_pr__pfet_01v8_hvt w 0.55 l 0.5 nf 1 guard 1

# bias filter unit
device filter_r sky130_fd_pr__res_high_po_0p35 l 8.7 guard 0

load cw_core_devices
set x 0
foreach name {unit_n dummy_n reference_lvt switch_n cascode_lvt reset_p filter_r} {
    box ${x}um 0 ${x}um 0
    getcell $name
    set x [expr {$x + 20}]
}
gds write cw_core_devices.gds
quit -noprompt
