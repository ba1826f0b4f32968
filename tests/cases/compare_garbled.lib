library ("compare_garbled") {
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("short_row_dff_1") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1224740000");
                    index_2("0.0005000000, 0.0090016200, 0.0200000000");
                    values("0.2000000000, 0.2500000000, 0.3000000000", \
                        "0.2200000000, 0.2700000000");
                }
            }
        }
    }
    cell ("bad_number_dff_1") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1224740000");
                    index_2("0.0005000000, 0.0090016200, 0.0200000000");
                    values("0.2000000000, 0.25O0000000, 0.3000000000", \
                        "0.2200000000, 0.2700000000, 0.3300000000");
                }
            }
        }
    }
    cell ("unterminated_dff_1") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.1224740000";
                    index_2("0.0005000000, 0.0090016200, 0.0200000000");
                    values("0.2000000000, 0.2500000000, 0.3000000000", \
                        "0.2200000000, 0.2700000000, 0.3300000000");
                }
            }
        }
    }
}
