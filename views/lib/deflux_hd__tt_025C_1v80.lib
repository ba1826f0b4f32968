/* Written by char/char.tcl from the netlists that signoff extract writes. */
library ("deflux_hd__tt_025C_1v80") {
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
    nom_temperature : 25.000000;
    nom_voltage : 1.800000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000;
        voltage : 1.800000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.000000);
    voltage_map("VNB", 0.000000);
    voltage_map("VPB", 1.800000);
    voltage_map("VPWR", 1.800000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
        index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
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
        index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
    }
    cell ("deflux_hd__cgdfxtn_1") {
        leakage_power () {
            value : 0.042727;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.055975;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.061315;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.054722;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.038303;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.052781;
            when : "CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.058112;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.051516;
            when : "CLK_N&!D&Q";
        }
        area : 36.284800;
        cell_footprint : "deflux_hd__cgdfxtn";
        cell_leakage_power : 0.051931;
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
            capacitance : 0.001819;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001820;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001818;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.004151, 0.004186, 0.004238, 0.004238, 0.004286, 0.004335, 0.004346");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("-0.000972, -0.001014, -0.001073, -0.001105, -0.001114, -0.001138, -0.001124");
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
                    values("0.043278, 0.043014, 0.042824, 0.042641, 0.042531, 0.043134, 0.046103");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.226700, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.584696, 0.834300, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001711;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001714;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001708;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.025386, 0.025216, 0.025066, 0.024842, 0.024747, 0.024902, 0.025409");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.022088, 0.022187, 0.021942, 0.021509, 0.021146, 0.021057, 0.021282");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.033534, 0.033411, 0.033234, 0.032987, 0.032928, 0.033175, 0.033887");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.018102, 0.017987, 0.017886, 0.017655, 0.017585, 0.017808, 0.017983");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.021262, 0.021107, 0.020943, 0.020748, 0.020615, 0.020822, 0.021326");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.070006, 0.069947, 0.069723, 0.069417, 0.069069, 0.068947, 0.069177");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.081532, 0.081472, 0.081134, 0.081047, 0.080885, 0.081015, 0.081676");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.014632, 0.014698, 0.014435, 0.014240, 0.014052, 0.014186, 0.014590");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.874734, 1.078100, 1.369050", \
                        "0.871796, 1.075880, 1.368820", \
                        "1.168800, 1.374880, 1.665820");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.839536, 0.948164, 1.006800", \
                        "0.831536, 0.940414, 0.999049", \
                        "1.134540, 1.244410, 1.303050");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.535242, 0.312242, -0.041758", \
                        "0.750792, 0.527792, 0.168792", \
                        "1.157694, 0.934694, 0.575694");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.475519, 0.374519, 0.423102", \
                        "0.695392, 0.594392, 0.636056", \
                        "1.163030, 1.057030, 1.067505");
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
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.091209, 0.091272, 0.091442, 0.091760, 0.092023, 0.092211, 0.092283", \
                        "0.091139, 0.091199, 0.091371, 0.091685, 0.091948, 0.092133, 0.092206", \
                        "0.090921, 0.090980, 0.091147, 0.091471, 0.091729, 0.091915, 0.091988", \
                        "0.090671, 0.090732, 0.090904, 0.091217, 0.091479, 0.091664, 0.091739", \
                        "0.090401, 0.090465, 0.090633, 0.090952, 0.091215, 0.091398, 0.091473", \
                        "0.090906, 0.090971, 0.091137, 0.091448, 0.091709, 0.091891, 0.091964", \
                        "0.093177, 0.093245, 0.093415, 0.093723, 0.093979, 0.094159, 0.094232");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.092586, 0.092606, 0.092721, 0.092854, 0.093051, 0.092784, 0.091551", \
                        "0.092498, 0.092529, 0.092639, 0.092773, 0.092974, 0.092707, 0.091238", \
                        "0.092286, 0.092314, 0.092423, 0.092563, 0.092753, 0.092503, 0.091220", \
                        "0.092033, 0.092062, 0.092173, 0.092314, 0.092506, 0.092242, 0.090724", \
                        "0.091798, 0.091814, 0.091923, 0.092059, 0.092251, 0.092010, 0.090562", \
                        "0.092355, 0.092378, 0.092472, 0.092601, 0.092784, 0.092533, 0.090705", \
                        "0.094905, 0.094901, 0.094972, 0.095058, 0.095264, 0.094986, 0.092264");
                }
            }
            max_capacitance : 0.131764;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.423383, 0.432786, 0.451831, 0.487893, 0.556751, 0.704094, 1.069640", \
                        "0.428733, 0.438177, 0.457188, 0.493232, 0.562111, 0.709445, 1.075050", \
                        "0.441406, 0.450846, 0.469840, 0.505907, 0.574781, 0.722122, 1.087760", \
                        "0.472141, 0.481574, 0.500586, 0.536656, 0.605494, 0.752849, 1.118490", \
                        "0.545229, 0.554680, 0.573695, 0.609735, 0.678621, 0.825996, 1.191650", \
                        "0.691092, 0.700521, 0.719533, 0.755579, 0.824450, 0.971833, 1.337480", \
                        "0.934043, 0.943504, 0.962546, 0.998520, 1.067460, 1.214810, 1.580380");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.278190, 0.291035, 0.319263, 0.377009, 0.498108, 0.798182, 1.583060", \
                        "0.283500, 0.296346, 0.324521, 0.382356, 0.503413, 0.803485, 1.588310", \
                        "0.296189, 0.309036, 0.337199, 0.395018, 0.516081, 0.816170, 1.600910", \
                        "0.326907, 0.339773, 0.367939, 0.425776, 0.546835, 0.846904, 1.631710", \
                        "0.400217, 0.413059, 0.441190, 0.499050, 0.620106, 0.920215, 1.705140", \
                        "0.546306, 0.559247, 0.587641, 0.645655, 0.766775, 1.066890, 1.851890", \
                        "0.790593, 0.803894, 0.832697, 0.891066, 1.012440, 1.312780, 2.097750");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.037701, 0.043259, 0.055524, 0.083209, 0.149674, 0.325669, 0.811185", \
                        "0.037696, 0.043240, 0.055559, 0.083224, 0.149662, 0.325675, 0.810704", \
                        "0.037696, 0.043240, 0.055533, 0.083223, 0.149661, 0.325694, 0.810492", \
                        "0.037693, 0.043239, 0.055553, 0.083161, 0.149660, 0.325265, 0.811051", \
                        "0.037682, 0.043222, 0.055532, 0.083241, 0.149762, 0.325579, 0.810883", \
                        "0.037689, 0.043249, 0.055553, 0.083187, 0.149688, 0.325575, 0.810977", \
                        "0.037781, 0.043319, 0.055624, 0.083199, 0.149730, 0.325101, 0.811227");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.046272, 0.057434, 0.083436, 0.140044, 0.290422, 0.711509, 1.839590", \
                        "0.046210, 0.057426, 0.083435, 0.139982, 0.290449, 0.711550, 1.841150", \
                        "0.046268, 0.057422, 0.083435, 0.139856, 0.290562, 0.711917, 1.839340", \
                        "0.046179, 0.057335, 0.083443, 0.139833, 0.290449, 0.711566, 1.841100", \
                        "0.046263, 0.057481, 0.083476, 0.139976, 0.290409, 0.712009, 1.839990", \
                        "0.046705, 0.058067, 0.083985, 0.140404, 0.290538, 0.711545, 1.840270", \
                        "0.048803, 0.059931, 0.085736, 0.141639, 0.291272, 0.712477, 1.839700");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
