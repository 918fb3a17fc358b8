/* Library header for the slew axis tests: time in ns and a 1.5 ns default_max_transition, as in the kit's tt_025C_1v80. */
library ("handmade__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0000000000, "ff");
    default_max_transition : 1.5000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 9999.0000000;
        process : 3.0000000000;
        temperature : -99.000000000;
    }
    voltage_map("VPWR", 1500.0000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1500.0000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : \
        70.000000000;
    cell ("handmade_stub") {
        area : 1.0000000000;
    }
}
