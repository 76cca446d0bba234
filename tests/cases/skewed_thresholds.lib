/* Made-up header for the bench tests: every rise and fall threshold differs */
library ("skewed_thresholds") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 30.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 65.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    cell ("none") {
        area : 1.0;
    }
}
