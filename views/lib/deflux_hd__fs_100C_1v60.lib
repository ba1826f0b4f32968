/* Written by char/char.tcl from the netlists that signoff extract writes. */
library ("deflux_hd__fs_100C_1v60") {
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
    nom_temperature : 100.000000;
    nom_voltage : 1.600000;
    default_operating_conditions : "fs_100C_1v60";
    operating_conditions ("fs_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.000000;
        voltage : 1.600000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.000000);
    voltage_map("VNB", 0.000000);
    voltage_map("VPB", 1.600000);
    voltage_map("VPWR", 1.600000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
        index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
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
        index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
        index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
    }
    cell ("deflux_hd__cgdfxtn_1") {
        leakage_power () {
            value : 0.508579;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.523763;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.537012;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.527382;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.437089;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.452031;
            when : "CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.465510;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.455884;
            when : "CLK_N&!D&Q";
        }
        area : 36.284800;
        cell_footprint : "deflux_hd__cgdfxtn";
        cell_leakage_power : 0.488406;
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
            capacitance : 0.001995;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002125;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001866;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.003507, 0.003496, 0.003519, 0.003624, 0.003647, 0.003678, 0.003796");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.001550, 0.001435, 0.001418, 0.001405, 0.001350, 0.001255, -0.002440");
                }
            }
            internal_power () {
                when : "(D&!Q)|(!D&Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.000000, 0.000000, 0.000000, 0.000000, 0.000000, 0.000000, 0.000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.033703, 0.033514, 0.033298, 0.033132, 0.033422, 0.036436, 0.039645");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285700, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.773199, 0.995774, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001727;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001723;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001731;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.019653, 0.019533, 0.019413, 0.019333, 0.019458, 0.020205, 0.028535");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.017598, 0.017498, 0.017289, 0.016936, 0.016764, 0.017290, 0.016382");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.026559, 0.026400, 0.026329, 0.026235, 0.026520, 0.027513, 0.033978");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.014139, 0.014085, 0.013795, 0.013541, 0.013637, 0.014385, 0.022715");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.016750, 0.016672, 0.016482, 0.016455, 0.016567, 0.017349, 0.014839");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.055250, 0.055029, 0.054878, 0.054507, 0.054363, 0.054803, 0.054531");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.063806, 0.063609, 0.063544, 0.063571, 0.063721, 0.064853, 0.071959");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.011684, 0.011592, 0.011445, 0.011146, 0.011327, 0.012000, 0.009318");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.102730, 1.272420, 1.444270", \
                        "1.156510, 1.323830, 1.500300", \
                        "1.555510, 1.722830, 1.894300");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.090770, 1.277710, 1.509530", \
                        "1.139060, 1.325750, 1.557570", \
                        "1.538060, 1.724750, 1.955570");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.640242, 0.445242, 0.208242", \
                        "0.817792, 0.624792, 0.384792", \
                        "1.112694, 0.919694, 0.680694");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.542519, 0.371519, 0.313118", \
                        "0.728392, 0.563392, 0.496626", \
                        "1.084030, 0.915030, 0.834897");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.075541, 0.075594, 0.075779, 0.076081, 0.076294, 0.076474, 0.076444", \
                        "0.075605, 0.075656, 0.075840, 0.076140, 0.076354, 0.076534, 0.076504", \
                        "0.075441, 0.075492, 0.075676, 0.075975, 0.076189, 0.076370, 0.076339", \
                        "0.075206, 0.075265, 0.075443, 0.075745, 0.075959, 0.076138, 0.076108", \
                        "0.075519, 0.075576, 0.075760, 0.076057, 0.076273, 0.076453, 0.076423", \
                        "0.078237, 0.078293, 0.078461, 0.078755, 0.078972, 0.079146, 0.079113", \
                        "0.087506, 0.087558, 0.087728, 0.088020, 0.088232, 0.088410, 0.088389");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.078027, 0.077993, 0.078046, 0.078131, 0.078110, 0.077370, 0.060857", \
                        "0.078080, 0.078036, 0.078103, 0.078183, 0.078163, 0.077419, 0.060957", \
                        "0.077900, 0.077873, 0.077937, 0.078021, 0.077989, 0.077249, 0.060478", \
                        "0.077689, 0.077663, 0.077719, 0.077796, 0.077774, 0.077027, 0.059463", \
                        "0.078106, 0.078070, 0.078118, 0.078178, 0.078152, 0.077434, 0.057831", \
                        "0.081091, 0.081039, 0.081055, 0.081077, 0.081088, 0.080314, 0.056617", \
                        "0.091023, 0.090944, 0.090880, 0.090834, 0.090757, 0.090277, 0.058041");
                }
            }
            max_capacitance : 0.137040;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.525459, 0.538837, 0.569105, 0.633575, 0.782086, 1.189310, 2.395880", \
                        "0.532441, 0.545829, 0.576099, 0.640566, 0.789094, 1.196340, 2.402810", \
                        "0.552468, 0.565826, 0.596094, 0.660603, 0.809141, 1.216420, 2.422650", \
                        "0.611290, 0.624691, 0.654878, 0.719397, 0.867914, 1.275130, 2.481680", \
                        "0.747644, 0.761068, 0.791383, 0.855889, 1.004440, 1.411790, 2.618140", \
                        "0.951547, 0.964946, 0.995145, 1.059690, 1.208310, 1.615610, 2.821750", \
                        "1.189240, 1.202730, 1.233030, 1.297630, 1.446220, 1.853360, 3.059920");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.360315, 0.380062, 0.424124, 0.512340, 0.709929, 1.276090, 2.966110", \
                        "0.367219, 0.386894, 0.431080, 0.519229, 0.716791, 1.282960, 2.972400", \
                        "0.387139, 0.406904, 0.451029, 0.539274, 0.736729, 1.302960, 2.992240", \
                        "0.446104, 0.466002, 0.510076, 0.598297, 0.795860, 1.362100, 3.051330", \
                        "0.583011, 0.603018, 0.647379, 0.735847, 0.933429, 1.499750, 3.189880", \
                        "0.788407, 0.808988, 0.854264, 0.943365, 1.141120, 1.707390, 3.396870", \
                        "1.030030, 1.051880, 1.099090, 1.189620, 1.387730, 1.954410, 3.644670");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.044553, 0.053425, 0.075777, 0.134603, 0.307403, 0.848891, 2.485480", \
                        "0.044588, 0.053379, 0.075762, 0.134558, 0.307179, 0.849225, 2.485830", \
                        "0.044514, 0.053386, 0.075782, 0.134531, 0.307124, 0.849298, 2.483730", \
                        "0.044518, 0.053411, 0.075776, 0.134509, 0.307402, 0.848268, 2.484360", \
                        "0.044571, 0.053410, 0.075757, 0.134627, 0.307448, 0.848865, 2.483380", \
                        "0.044653, 0.053553, 0.075917, 0.134611, 0.307228, 0.848862, 2.483610", \
                        "0.044972, 0.053782, 0.076106, 0.134782, 0.307425, 0.848582, 2.481830");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.065848, 0.079878, 0.112677, 0.190306, 0.446705, 1.276530, 3.764740", \
                        "0.065842, 0.079664, 0.112667, 0.190330, 0.446539, 1.276480, 3.769340", \
                        "0.065863, 0.079686, 0.112675, 0.190694, 0.446555, 1.275550, 3.768670", \
                        "0.065974, 0.079844, 0.112823, 0.190630, 0.446568, 1.274130, 3.768700", \
                        "0.066879, 0.080942, 0.113430, 0.191378, 0.446618, 1.276770, 3.766110", \
                        "0.070305, 0.084098, 0.116359, 0.192736, 0.447327, 1.275860, 3.768680", \
                        "0.077126, 0.090771, 0.122134, 0.195520, 0.447956, 1.274640, 3.760810");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
