# A targets file cut short, so its dict is never closed.
set tia_targets {
    settings_dbohm {62.5 58.5 53.5}
    photodiode_f 0.5e-12
    load_f 100e-15

    rows {
        tz_high_gain     {min 62}
        tz_low_gain      {max 54}
