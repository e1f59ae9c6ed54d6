/* Hand-written for tests/test_mapping.py. The figures are round numbers of our own, chosen only
   so that ABC has an area and a delay for every cell. Keep buf_1 last, the test cuts it off. */
library ("heskew_mapping_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    leakage_power_unit : "1nW";
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("heskew_point") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1");
        index_2 ("0.01");
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.016;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("heskew_point") { values ("0.03"); }
                cell_fall ("heskew_point") { values ("0.02"); }
                rise_transition ("heskew_point") { values ("0.04"); }
                fall_transition ("heskew_point") { values ("0.03"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("heskew_point") { values ("0.06"); }
                cell_fall ("heskew_point") { values ("0.05"); }
                rise_transition ("heskew_point") { values ("0.08"); }
                fall_transition ("heskew_point") { values ("0.06"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("heskew_point") { values ("0.07"); }
                cell_fall ("heskew_point") { values ("0.06"); }
                rise_transition ("heskew_point") { values ("0.08"); }
                fall_transition ("heskew_point") { values ("0.06"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("heskew_point") { values ("0.1"); }
                cell_fall ("heskew_point") { values ("0.1"); }
                rise_transition ("heskew_point") { values ("0.06"); }
                fall_transition ("heskew_point") { values ("0.05"); }
            }
        }
    }
}
