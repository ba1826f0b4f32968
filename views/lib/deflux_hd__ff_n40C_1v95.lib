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
            capacitance : 0.001919;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002059;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001780;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.004927, 0.004998, 0.005023, 0.005066, 0.005059, 0.005154, 0.005158");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.002402, 0.002547, 0.002355, 0.002325, 0.002291, 0.002273, 0.002393");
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
                    values("0.050328, 0.050173, 0.049932, 0.049695, 0.049846, 0.051532, 0.056800");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.177700, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.383026, 0.834300, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001747;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001745;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001748;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.030091, 0.029895, 0.029676, 0.029636, 0.029674, 0.030740, 0.032489");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.024897, 0.024833, 0.024514, 0.024031, 0.023775, 0.024241, 0.026061");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.038824, 0.038666, 0.038437, 0.038436, 0.038458, 0.039754, 0.041643");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.021426, 0.021344, 0.021164, 0.020928, 0.020957, 0.021600, 0.023689");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.025087, 0.024866, 0.024660, 0.024577, 0.024749, 0.025788, 0.027546");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.081315, 0.081246, 0.081082, 0.080546, 0.080155, 0.080740, 0.082489");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.095181, 0.094972, 0.094750, 0.094785, 0.094514, 0.095669, 0.097827");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.017094, 0.017155, 0.016851, 0.016685, 0.016688, 0.017323, 0.019451");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.592412, 0.765788, 1.006630", \
                        "0.634412, 0.807788, 1.049630", \
                        "0.848412, 1.020790, 1.262630");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.550367, 0.608200, 0.584450", \
                        "0.589367, 0.647200, 0.624450", \
                        "0.812367, 0.871200, 0.846450");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.415242, 0.215242, -0.062758", \
                        "0.606792, 0.408792, 0.125792", \
                        "0.959694, 0.763694, 0.481694");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.377519, 0.330519, 0.450529", \
                        "0.572392, 0.522392, 0.627244", \
                        "0.985030, 0.929030, 0.994308");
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
                    values("0.106837, 0.106873, 0.107051, 0.107407, 0.107680, 0.107929, 0.107915", \
                        "0.106690, 0.106727, 0.106904, 0.107259, 0.107533, 0.107782, 0.107768", \
                        "0.106410, 0.106447, 0.106624, 0.106979, 0.107252, 0.107501, 0.107487", \
                        "0.106195, 0.106230, 0.106408, 0.106766, 0.107040, 0.107289, 0.107275", \
                        "0.106359, 0.106398, 0.106573, 0.106930, 0.107204, 0.107453, 0.107438", \
                        "0.108445, 0.108481, 0.108663, 0.109016, 0.109281, 0.109521, 0.109509", \
                        "0.114080, 0.114131, 0.114318, 0.114666, 0.114911, 0.115156, 0.115148");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.107460, 0.107466, 0.107554, 0.107810, 0.107852, 0.107503, 0.099506", \
                        "0.107318, 0.107323, 0.107411, 0.107669, 0.107709, 0.107360, 0.099316", \
                        "0.107034, 0.107040, 0.107127, 0.107384, 0.107426, 0.107077, 0.098914", \
                        "0.106826, 0.106836, 0.106919, 0.107176, 0.107222, 0.106875, 0.098748", \
                        "0.107030, 0.107028, 0.107110, 0.107362, 0.107408, 0.107098, 0.097924", \
                        "0.109326, 0.109312, 0.109387, 0.109581, 0.109598, 0.109318, 0.098698", \
                        "0.115498, 0.115460, 0.115481, 0.115626, 0.115738, 0.115314, 0.100864");
                }
            }
            max_capacitance : 0.143960;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.308439, 0.315940, 0.331658, 0.362086, 0.422759, 0.561073, 0.927024", \
                        "0.312869, 0.320349, 0.336080, 0.366512, 0.427183, 0.565497, 0.931448", \
                        "0.323944, 0.331423, 0.347154, 0.377586, 0.438257, 0.576571, 0.942522", \
                        "0.351510, 0.359029, 0.374732, 0.405167, 0.465840, 0.604159, 0.970051", \
                        "0.415351, 0.422842, 0.438558, 0.468983, 0.529662, 0.667998, 1.033970", \
                        "0.530034, 0.537546, 0.553202, 0.583626, 0.644313, 0.782636, 1.148610", \
                        "0.719211, 0.726722, 0.742451, 0.772842, 0.833536, 0.971801, 1.337670");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.210308, 0.221125, 0.246531, 0.302618, 0.435924, 0.794614, 1.782470", \
                        "0.214744, 0.225561, 0.250969, 0.307061, 0.440361, 0.799051, 1.786910", \
                        "0.225811, 0.236629, 0.262035, 0.318122, 0.451430, 0.810120, 1.797950", \
                        "0.253411, 0.264236, 0.289659, 0.345714, 0.479069, 0.837757, 1.826090", \
                        "0.317322, 0.328146, 0.353567, 0.409630, 0.542973, 0.901831, 1.889610", \
                        "0.432706, 0.443673, 0.469271, 0.525445, 0.658811, 1.017740, 2.006280", \
                        "0.623740, 0.635013, 0.660991, 0.717442, 0.850936, 1.209880, 2.198450");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.028008, 0.032701, 0.043102, 0.067210, 0.127788, 0.297907, 0.787563", \
                        "0.028011, 0.032697, 0.043104, 0.067209, 0.127790, 0.297906, 0.787529", \
                        "0.028010, 0.032697, 0.043103, 0.067206, 0.127791, 0.297908, 0.787595", \
                        "0.028002, 0.032689, 0.043090, 0.067202, 0.127831, 0.297922, 0.788323", \
                        "0.028018, 0.032681, 0.043085, 0.067068, 0.127838, 0.297946, 0.787544", \
                        "0.028028, 0.032675, 0.043075, 0.067039, 0.127900, 0.297834, 0.788222", \
                        "0.028043, 0.032721, 0.043122, 0.067203, 0.127809, 0.297677, 0.788419");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001375, 0.003780, 0.010394, 0.028580, 0.078583, 0.216074");
                    values("0.035281, 0.045637, 0.071310, 0.132891, 0.310660, 0.823602, 2.243850", \
                        "0.035280, 0.045638, 0.071311, 0.132863, 0.310662, 0.823601, 2.243830", \
                        "0.035280, 0.045638, 0.071310, 0.132894, 0.310660, 0.823606, 2.243920", \
                        "0.035297, 0.045634, 0.071303, 0.132842, 0.310670, 0.823674, 2.245340", \
                        "0.035282, 0.045715, 0.071367, 0.132996, 0.310695, 0.824295, 2.243780", \
                        "0.036223, 0.046561, 0.072105, 0.133411, 0.311084, 0.824158, 2.244590", \
                        "0.038203, 0.048493, 0.073752, 0.134348, 0.311260, 0.823849, 2.244770");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
