library ("small_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    input_threshold_pct_fall : 100.0;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    cell ("small_buf_1") {
        area : 3.75;
    }
}
