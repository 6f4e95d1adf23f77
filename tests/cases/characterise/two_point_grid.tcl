# Two V_GS points at one V_DS and one V_SB: the grid of raw_mos.dat and raw_triode.dat
set grid {
    kit ihp-sg13g2
    template ../../../char/mos.sp
    corners {tt}
    temps_c {27}
    lengths_um {0.25}
    devices {
        sg13_lv_pmos {finger_widths_um {4}}
    }
    fingers 2
    vgs_range_v {0.5 0.6 0.1}
    vds_v {0.6}
    vsb_v {0.3}
    triode_vds_v 0.01
    triode_vsb_range_v {0.3 0.3 0.1}
    resistors {
        rppd {
            template ../../../char/rppd.sp
            res_corners {wcs}
            widths_um {1.0 2.0}
            lengths_um {1.665}
            force_v 0.01
        }
    }
}
