/* Written by char/char.tcl from the netlists that signoff extract writes. */
library ("deflux_hd__ff_n40C_1v95") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000;
    nom_voltage : 1.950000;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0000000000;
        temperature : -40.000000;
        voltage : 1.950000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.000000);
    voltage_map("VNB", 0.000000);
    voltage_map("VPB", 1.950000);
    voltage_map("VPWR", 1.950000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
        index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.010000, 0.500000, 1.500000");
        index_2("0.010000, 0.500000, 1.500000");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("0.010000, 0.500000, 1.500000");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
        index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
    }
    cell ("deflux_hd__cgdfxtn_1") {
        leakage_power () {
            value : 0.068113;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.085203;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.090964;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.087659;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.056198;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.073292;
            when : "CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.079046;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.075747;
            when : "CLK_N&!D&Q";
        }
        area : 36.284800;
        cell_footprint : "deflux_hd__cgdfxtn";
        cell_leakage_power : 0.077028;
        ff ("IQ","IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK_N") {
            capacitance : 0.001914;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002057;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001772;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.004784, 0.004912, 0.005037, 0.005058, 0.005081, 0.005147, 0.005158");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.002497, 0.002584, 0.002367, 0.002340, 0.002310, 0.002297, 0.002378");
                }
            }
            internal_power () {
                when : "(D&!Q)|(!D&Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.000000, 0.000000, 0.000000, 0.000000, 0.000000, 0.000000, 0.000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.050316, 0.050311, 0.049921, 0.049687, 0.049800, 0.051553, 0.056787");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.177086, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.382498, 0.834300, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001750;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001755;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001744;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.030023, 0.029805, 0.029670, 0.029623, 0.029677, 0.030853, 0.032499");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.024894, 0.024833, 0.024435, 0.024031, 0.023775, 0.024211, 0.026061");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.038791, 0.038578, 0.038419, 0.038463, 0.038459, 0.039690, 0.041653");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.021504, 0.021482, 0.021232, 0.020943, 0.021018, 0.021639, 0.023672");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.025021, 0.024924, 0.024661, 0.024586, 0.024748, 0.025761, 0.027546");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.081393, 0.081306, 0.080926, 0.080591, 0.080161, 0.080537, 0.082489");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.095052, 0.094904, 0.094727, 0.094682, 0.094605, 0.095586, 0.097827");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.017166, 0.017146, 0.016905, 0.016684, 0.016723, 0.017331, 0.019451");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.592285, 0.764832, 1.005860", \
                        "0.633911, 0.805786, 1.047490", \
                        "0.848755, 1.021300, 1.263000");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.550659, 0.607727, 0.584229", \
                        "0.589600, 0.646667, 0.623169", \
                        "0.811829, 0.870911, 0.846069");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.410409, 0.130658, -0.111030", \
                        "0.665751, 0.386939, -0.003159", \
                        "1.041256, 0.767138, 0.371919");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.370981, 0.305268, 0.471428", \
                        "0.626324, 0.555917, 0.702363", \
                        "0.996195, 0.918278, 1.009338");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.106970, 0.107002, 0.107168, 0.107511, 0.107819, 0.108015, 0.108042", \
                        "0.106766, 0.106795, 0.106962, 0.107303, 0.107612, 0.107816, 0.107833", \
                        "0.106478, 0.106509, 0.106675, 0.107019, 0.107325, 0.107529, 0.107549", \
                        "0.106226, 0.106254, 0.106424, 0.106765, 0.107073, 0.107276, 0.107294", \
                        "0.106398, 0.106428, 0.106596, 0.106937, 0.107244, 0.107446, 0.107466", \
                        "0.108452, 0.108482, 0.108650, 0.108986, 0.109289, 0.109491, 0.109508", \
                        "0.114110, 0.114142, 0.114312, 0.114642, 0.114926, 0.115144, 0.115166");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.107665, 0.107667, 0.107766, 0.108050, 0.108303, 0.108294, 0.100128", \
                        "0.107464, 0.107463, 0.107557, 0.107843, 0.108099, 0.108136, 0.099894", \
                        "0.107174, 0.107173, 0.107272, 0.107557, 0.107813, 0.107850, 0.099613", \
                        "0.106924, 0.106922, 0.107019, 0.107304, 0.107561, 0.107594, 0.098406", \
                        "0.107127, 0.107124, 0.107220, 0.107494, 0.107748, 0.107798, 0.097912", \
                        "0.109402, 0.109392, 0.109469, 0.109702, 0.109941, 0.110010, 0.099240", \
                        "0.115579, 0.115543, 0.115571, 0.115742, 0.115978, 0.116020, 0.101768");
                }
            }
            max_capacitance : 0.144123;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.307920, 0.315400, 0.331040, 0.361400, 0.421850, 0.560190, 0.926090", \
                        "0.312350, 0.319810, 0.335470, 0.365830, 0.426270, 0.564610, 0.930520", \
                        "0.323430, 0.330890, 0.346540, 0.376900, 0.437350, 0.575680, 0.941590", \
                        "0.351010, 0.358470, 0.374120, 0.404510, 0.464920, 0.603260, 0.969180", \
                        "0.414980, 0.422440, 0.438110, 0.468480, 0.528890, 0.667250, 1.033200", \
                        "0.529550, 0.537020, 0.552670, 0.582990, 0.643470, 0.781820, 1.147790", \
                        "0.718700, 0.726190, 0.741860, 0.772170, 0.832680, 0.970930, 1.336790");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.209900, 0.220750, 0.246140, 0.302210, 0.435520, 0.794270, 1.782490", \
                        "0.214330, 0.225180, 0.250560, 0.306630, 0.439940, 0.798680, 1.786920", \
                        "0.225400, 0.236240, 0.261640, 0.317700, 0.451030, 0.809760, 1.797980", \
                        "0.252990, 0.263830, 0.289220, 0.345290, 0.478610, 0.837350, 1.825160", \
                        "0.317030, 0.327890, 0.353300, 0.409370, 0.542690, 0.901450, 1.889520", \
                        "0.432360, 0.443360, 0.468970, 0.525150, 0.658500, 1.017340, 2.005690", \
                        "0.623390, 0.634720, 0.660720, 0.717140, 0.850580, 1.209480, 2.197900");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.027800, 0.032500, 0.042920, 0.066830, 0.127230, 0.297160, 0.786880", \
                        "0.027790, 0.032490, 0.042920, 0.066840, 0.127220, 0.297070, 0.786900", \
                        "0.027800, 0.032490, 0.042910, 0.066840, 0.127220, 0.297280, 0.786860", \
                        "0.027800, 0.032480, 0.042920, 0.066790, 0.127220, 0.297260, 0.786900", \
                        "0.027790, 0.032480, 0.042900, 0.066790, 0.127240, 0.297360, 0.786920", \
                        "0.027810, 0.032480, 0.042880, 0.066830, 0.127250, 0.297270, 0.786940", \
                        "0.027830, 0.032520, 0.042910, 0.066860, 0.127250, 0.297090, 0.786900");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.035030, 0.045460, 0.071130, 0.132700, 0.310330, 0.823640, 2.242430", \
                        "0.035020, 0.045500, 0.071150, 0.132690, 0.310330, 0.823710, 2.242400", \
                        "0.035030, 0.045480, 0.071120, 0.132680, 0.310340, 0.823690, 2.242450", \
                        "0.035010, 0.045450, 0.071120, 0.132750, 0.310340, 0.823530, 2.241130", \
                        "0.035110, 0.045560, 0.071200, 0.132780, 0.310370, 0.823320, 2.242120", \
                        "0.035950, 0.046430, 0.071960, 0.133250, 0.310520, 0.823310, 2.242340", \
                        "0.037970, 0.048340, 0.073510, 0.134220, 0.311030, 0.823450, 2.242450");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
