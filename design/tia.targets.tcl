# Targets of `woosize size`: the benches around the TIA, the specification's
# rows and corners, and the designer's choices that the search walks.
set tia_targets {
    settings_dbohm {62.5 61.5 60.5 59.5 58.5 57.5 56.5 55.5 54.5 53.5}
    photodiode_f 0.5e-12
    load_f 100e-15

    rows {
        tz_high_gain     {min 62}
        tz_low_gain      {max 54}
        bw_every_setting {min 0.8}
        bw_ratio         {max 1.25}
        peaking          {max 2}
        noise_500m       {max 12}
    }

    corners {
        tt          {process tt vdd_v 1.20 temp_c 27  res typ}
        ss_1v08_m40 {process ss vdd_v 1.08 temp_c -40 res wcs}
        ss_1v08_125 {process ss vdd_v 1.08 temp_c 125 res wcs}
        ff_1v32_m40 {process ff vdd_v 1.32 temp_c -40 res bcs}
        ff_1v32_125 {process ff vdd_v 1.32 temp_c 125 res bcs}
        sf_1v20_27  {process sf vdd_v 1.20 temp_c 27  res typ}
        fs_1v20_27  {process fs vdd_v 1.20 temp_c 27  res typ}
    }

    choices {
        inverter_l_um            {0.18 0.2 0.25}
        n_finger_width_um        2
        p_finger_width_um        4
        inv1_fingers             {8 12 16 20 24 32}
        load1_over_inv1          {0.25 0.5 0.75 1.0}
        stage3_over_stage1       {1.0 0.5 0.75 1.25 1.5}
        r_lf_over_r_gf           {0.5 0.625 0.75 0.875 1.0 1.125 1.25 1.375 1.5}
        refine_count             6
        feedback_l_um            0.5
        feedback_finger_width_um 5
        rppd_unit                {w_um 1.0 l_um 1.665}
        vc_margin_v              0.05
        max_feedback_fingers     40
        max_resistor_units       16
        search_settings_dbohm    {62.5 58.5 53.5}
        search_points_per_decade 20
        rail {
            replica_fingers          10
            sense_fingers            10
            bias_l_um                1.0
            bias_finger_width_um     5
            b1_fingers               5
            b2_fingers               20
            mirror_l_um              1.0
            mirror_finger_width_um   4
            mirror_fingers           4
            ref_fingers              10
            driver                   {l_um 0.25 finger_width_um 2 fingers 2}
            startup {
                su1 {w 1.0 l 0.5 ng 1}
                su2 {w 10.0 l 0.25 ng 5}
                su3 {w 0.3 l 20.0 ng 1}
            }
            pass_l_um                0.13
            pass_finger_width_um     10
            max_pass_fingers         250
            drop_limit_mv            10
            drop_fraction            0.3
            rref_w_um                1.0
            slow_cold_corner         {process ss vdd_v 1.08 temp_c -40 res wcs}
            reference_gm_margin      {1.06 1.12 1.2 1.3}
            zero_resistor            {w_um 1.0 l_um 8.0}
            cmim_unit                {w_um 25.0 l_um 25.0}
            compensation_units       12
            decap_units              10
        }
        allowances {
            tz_high_dbohm        {1 0}
            tz_low_dbohm         {1 0}
            bw_min_ghz           {0.94 0}
            bw_ratio             {1 0.07}
            peaking_max_db       {1 0.5}
            in_500meg_max_parthz {1.12 0}
        }
    }
}
