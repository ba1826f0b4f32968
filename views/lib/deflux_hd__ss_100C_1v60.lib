/* Written by char/char.tcl from the netlists that signoff extract writes. */
library ("deflux_hd__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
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
            value : 0.045680;
            when : "!CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.059699;
            when : "CLK_N&!D&!Q";
        }
        leakage_power () {
            value : 0.077494;
            when : "!CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.070498;
            when : "CLK_N&D&!Q";
        }
        leakage_power () {
            value : 0.048541;
            when : "!CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.062338;
            when : "CLK_N&D&Q";
        }
        leakage_power () {
            value : 0.080369;
            when : "!CLK_N&!D&Q";
        }
        leakage_power () {
            value : 0.073375;
            when : "CLK_N&!D&Q";
        }
        area : 36.284800;
        cell_footprint : "deflux_hd__cgdfxtn";
        cell_leakage_power : 0.064749;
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
            capacitance : 0.001886;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002009;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001763;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.003292, 0.003189, 0.003251, 0.003354, 0.003389, 0.003442, 0.004671");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.001785, 0.001707, 0.001650, 0.001632, 0.001572, 0.001399, -0.001954");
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
                    values("0.035001, 0.034865, 0.034739, 0.034514, 0.034509, 0.036107, 0.039902");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.351700, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("1.062640, 1.150640, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001656;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001665;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001647;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.019682, 0.019576, 0.019392, 0.019210, 0.018995, 0.019184, 0.024365");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.017505, 0.017444, 0.017227, 0.016911, 0.016481, 0.016244, 0.014888");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.026906, 0.026759, 0.026606, 0.026396, 0.026303, 0.026399, 0.029875");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.014155, 0.014123, 0.013913, 0.013735, 0.013558, 0.013463, 0.018895");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.016676, 0.016612, 0.016441, 0.016154, 0.016035, 0.016158, 0.014702");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.056470, 0.056348, 0.056160, 0.055893, 0.055413, 0.055150, 0.054505");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.065523, 0.065360, 0.065265, 0.065059, 0.064799, 0.065107, 0.069272");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.011582, 0.011535, 0.011478, 0.011236, 0.011056, 0.010994, 0.009437");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.584080, 1.823190, 2.216100", \
                        "1.526090, 1.761710, 2.155820", \
                        "1.809090, 2.047630, 2.441740");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.486610, 1.666880, 1.858880", \
                        "1.417980, 1.597780, 1.792970", \
                        "1.698980, 1.879780, 2.072970");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.767242, 0.532242, 0.040242", \
                        "0.999792, 0.763792, 0.271792", \
                        "1.471694, 1.234694, 0.742694");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.629519, 0.466519, 0.415632", \
                        "0.866392, 0.706392, 0.649078", \
                        "1.401030, 1.238030, 1.169306");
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
                    values("0.071602, 0.071675, 0.071866, 0.072175, 0.072353, 0.072489, 0.072450", \
                        "0.071670, 0.071749, 0.071932, 0.072240, 0.072418, 0.072555, 0.072514", \
                        "0.071482, 0.071554, 0.071745, 0.072054, 0.072232, 0.072368, 0.072329", \
                        "0.071242, 0.071307, 0.071496, 0.071804, 0.071983, 0.072119, 0.072080", \
                        "0.070958, 0.071030, 0.071221, 0.071528, 0.071709, 0.071844, 0.071802", \
                        "0.071978, 0.072034, 0.072219, 0.072522, 0.072717, 0.072854, 0.072812", \
                        "0.076166, 0.076252, 0.076432, 0.076722, 0.076898, 0.077016, 0.076991");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.075060, 0.075088, 0.075215, 0.075363, 0.075386, 0.074821, -0.025220", \
                        "0.075123, 0.075154, 0.075280, 0.075427, 0.075447, 0.074900, -0.025675", \
                        "0.074947, 0.074976, 0.075096, 0.075248, 0.075281, 0.074717, -0.027302", \
                        "0.074693, 0.074719, 0.074847, 0.074993, 0.075021, 0.074462, -0.031844", \
                        "0.074465, 0.074487, 0.074605, 0.074748, 0.074769, 0.074219, -0.045009", \
                        "0.075701, 0.075715, 0.075829, 0.075938, 0.075944, 0.075396, -0.078634", \
                        "0.080606, 0.080580, 0.080660, 0.080728, 0.080758, 0.080254, -0.175259");
                }
            }
            max_capacitance : 0.097306;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.655770, 0.672367, 0.708527, 0.782237, 0.942952, 1.363060, 2.600200", \
                        "0.663987, 0.680615, 0.716730, 0.790442, 0.951146, 1.371410, 2.608260", \
                        "0.687161, 0.703740, 0.739878, 0.813614, 0.974329, 1.394530, 2.631520", \
                        "0.756772, 0.773295, 0.809468, 0.883296, 1.043870, 1.463960, 2.701170", \
                        "0.950294, 0.966873, 1.003030, 1.076740, 1.237460, 1.657750, 2.894580", \
                        "1.356990, 1.373550, 1.409700, 1.483440, 1.643680, 2.064110, 3.301090", \
                        "2.109650, 2.126340, 2.162570, 2.236230, 2.396870, 2.816850, 4.053740");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.429281, 0.452857, 0.508479, 0.628567, 0.915655, 1.740010, 4.203540", \
                        "0.437443, 0.461047, 0.516651, 0.636719, 0.923895, 1.748320, 4.211410", \
                        "0.460790, 0.484373, 0.539959, 0.660052, 0.947259, 1.771610, 4.235300", \
                        "0.530270, 0.553836, 0.609532, 0.729608, 1.016780, 1.841180, 4.304470", \
                        "0.724278, 0.747888, 0.803581, 0.923721, 1.210880, 2.035370, 4.499110", \
                        "1.132700, 1.156840, 1.213330, 1.334070, 1.621420, 2.446240, 4.909020", \
                        "1.891680, 1.917300, 1.976260, 2.098950, 2.387050, 3.211990, 5.675490");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.056733, 0.066386, 0.090165, 0.151170, 0.326403, 0.874615, 2.550410", \
                        "0.056723, 0.066473, 0.090141, 0.151209, 0.326368, 0.874148, 2.550240", \
                        "0.056723, 0.066408, 0.090125, 0.151183, 0.326360, 0.873318, 2.549550", \
                        "0.056747, 0.066379, 0.090120, 0.151294, 0.326415, 0.874283, 2.551260", \
                        "0.056652, 0.066375, 0.090165, 0.151220, 0.326392, 0.874154, 2.550610", \
                        "0.056912, 0.066505, 0.090227, 0.151209, 0.325847, 0.874139, 2.550110", \
                        "0.057092, 0.066884, 0.090511, 0.151540, 0.325919, 0.873612, 2.549200");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.072301, 0.091457, 0.139593, 0.256619, 0.623647, 1.785850, 5.281960", \
                        "0.072196, 0.091447, 0.139638, 0.256921, 0.623508, 1.786330, 5.280480", \
                        "0.072179, 0.091444, 0.139601, 0.256901, 0.624154, 1.786320, 5.283830", \
                        "0.072389, 0.091481, 0.139824, 0.256734, 0.623830, 1.786050, 5.281200", \
                        "0.072449, 0.091941, 0.140065, 0.257145, 0.623679, 1.785450, 5.289360", \
                        "0.075316, 0.094236, 0.142187, 0.258110, 0.623652, 1.787770, 5.276250", \
                        "0.082184, 0.101349, 0.148326, 0.262033, 0.625617, 1.783830, 5.281060");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
