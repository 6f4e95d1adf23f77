# netgen setup for two schematic netlists of tia: the kit's setup, with the
# finger count compared and each rppd chain kept unit by unit
source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]

# The kit's setup deletes ng, and its series merging turns a chain into one
# resistor of the summed length. Both netlists here are schematics, and the
# finger width and the unit count are sizes, so both are compared.
foreach circuit {-circuit1 -circuit2} {
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        property "$circuit $device" add {ng integer}
    }
    property "$circuit rppd" series disable
}
