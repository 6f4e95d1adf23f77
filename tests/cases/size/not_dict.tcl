# A targets file whose tia_targets has a key without a value.
set tia_targets {
    settings_dbohm {62.5 58.5 53.5}
    photodiode_f 0.5e-12
    load_f
}
