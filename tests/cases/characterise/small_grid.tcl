# A small grid for the tests of woosize characterise
set grid {
    kit ihp-sg13g2
    template ../../../char/mos.sp
    corners {tt}
    temps_c {-40 27}
    lengths_um {0.25 0.5}
    devices {
        sg13_lv_nmos {finger_widths_um {2}}
    }
    fingers 2
    vgs_range_v {0 1.2 0.05}
    vds_v {0.1 0.6}
    vsb_v {0 0.3}
    triode_vds_v 0.01
    triode_vsb_range_v {0 0.3 0.1}
    resistors {
        rppd {
            template ../../../char/rppd.sp
            res_corners {typ wcs}
            widths_um {1.0 2.0}
            lengths_um {1.0 2.0}
            force_v 0.01
        }
    }
}
