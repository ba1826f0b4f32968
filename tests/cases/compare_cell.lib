library ("compare_cell") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    /* a comment with a stray } brace */
    cell ("test_dff_10") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1224740000");
                    index_2("0.0005000000, 0.0090016200, 0.0200000000");
                    values("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
            }
        }
    }
    cell ("test_dff_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.1000000000, 0.3000000000", \
                        "0.0200000000, 0.2000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1224740000");
                    index_2("0.0005000000, 0.0090016200, 0.0200000000");
                    values("0.2000000000, 0.2500000000, 0.3000000000", \
                        "0.2200000000, 0.2700000000, 0.3300000000");
                }
            }
        }
    }
}
