# Characterisation grid of `make tables`. tests/device.test holds every size
# of design/tia.sizes.tcl to it. The two fingers share one drain, as in the
# many-finger devices of the TIA.
set grid {
    kit ihp-sg13g2
    template mos.sp
    corners {tt ss ff sf fs}
    temps_c {-40 27 125}
    lengths_um {0.13 0.18 0.2 0.25 0.35 0.5 0.75 1.0}
    devices {
        sg13_lv_nmos {finger_widths_um {2 5}}
        sg13_lv_pmos {finger_widths_um {4}}
    }
    fingers 2
    vgs_range_v {0 1.32 0.01}
    vds_v {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.32}
    vsb_v {0 0.3 0.6 0.9}
    triode_vds_v 0.01
    triode_vsb_range_v {0 0.9 0.05}
    resistors {
        rppd {
            template rppd.sp
            res_corners {typ bcs wcs}
            widths_um {1.0}
            lengths_um {1.0 1.665 2.5 4.0 6.0 8.0}
            force_v 0.01
        }
        rhigh {
            template rhigh.sp
            res_corners {typ bcs wcs}
            widths_um {17.0}
            lengths_um {6.0 8.0 10.0 12.0 14.0 16.0}
            force_v 0.01
        }
    }
}
