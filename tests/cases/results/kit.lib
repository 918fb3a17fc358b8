/* A kit-style library: quoted names, template axes, tables with their own index, a conditional arc. */
library ("kit_small") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.001, 0.004");
        index_2("0.01, 0.1");
    }
    cell ("gate_a") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0100000000");
                    values("0.0200000000, 0.0500000000, 0.1100000000", \
                        "0.0400000000, 0.0800000000, 0.1500000000", \
                        "0.2000000000, 0.3000000000, 0.5000000000");
                }
                cell_rise ("del_swapped") {
                    values("0.0300000000, 0.0600000000", \
                        "0.0900000000, 0.1500000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0040000000, 0.0100000000");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
            }
        }
    }
    cell ("gate_b") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("missing_template") {
                    values("1");
                }
            }
        }
    }
}
