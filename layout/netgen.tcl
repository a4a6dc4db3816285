# the kit's netgen setup; dummies (drain, gate and source on one net) are left out of the match
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    ignore shorted "-circuit1 $device"
}
