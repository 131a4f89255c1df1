/* Written by hand for tests/test_pathcells.py: mux2_1 with one S group per side state, every table's corners
   different, so a value names the group, edge and point it came from. */
library (sides) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template (delay_mux2_1) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.06");
        index_2 ("0.001, 0.002");
    }
    cell (sky130_fd_sc_hd__mux2_1) {
        area : 11.2608;
        pin (A0) {
            direction : input;
            capacitance : 0.0015;
        }
        pin (A1) {
            direction : input;
            capacitance : 0.0016;
        }
        pin (S) {
            direction : input;
            capacitance : 0.0030;
        }
        pin (X) {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A0&A1";
                cell_rise (delay_mux2_1) {
                    values ("0.101, 0.102", "0.103, 0.104");
                }
                rise_transition (delay_mux2_1) {
                    values ("0.011, 0.012", "0.013, 0.014");
                }
                cell_fall (delay_mux2_1) {
                    values ("0.201, 0.202", "0.203, 0.204");
                }
                fall_transition (delay_mux2_1) {
                    values ("0.021, 0.022", "0.023, 0.024");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A0&!A1";
                cell_rise (delay_mux2_1) {
                    values ("0.301, 0.302", "0.303, 0.304");
                }
                rise_transition (delay_mux2_1) {
                    values ("0.031, 0.032", "0.033, 0.034");
                }
                cell_fall (delay_mux2_1) {
                    values ("0.401, 0.402", "0.403, 0.404");
                }
                fall_transition (delay_mux2_1) {
                    values ("0.041, 0.042", "0.043, 0.044");
                }
            }
        }
    }
}
