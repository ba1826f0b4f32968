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
            capacitance : 0.001878;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001995;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001761;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.003298, 0.003196, 0.003290, 0.003320, 0.003398, 0.003448, 0.004672");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.001860, 0.001750, 0.001665, 0.001632, 0.001574, 0.001391, -0.001957");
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
                    values("0.035022, 0.034917, 0.034743, 0.034537, 0.034504, 0.036099, 0.039904");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.350962, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("1.062660, 1.151920, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001632;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001640;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001625;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.019637, 0.019576, 0.019380, 0.019204, 0.018905, 0.019197, 0.024365");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.017566, 0.017443, 0.017279, 0.016969, 0.016466, 0.016246, 0.014888");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.026864, 0.026765, 0.026602, 0.026396, 0.026105, 0.026395, 0.029779");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.014145, 0.014114, 0.013976, 0.013687, 0.013507, 0.013463, 0.018896");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.016677, 0.016621, 0.016431, 0.016169, 0.016050, 0.016163, 0.014704");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.056459, 0.056345, 0.056205, 0.055953, 0.055439, 0.055150, 0.054505");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.065486, 0.065366, 0.065284, 0.065034, 0.064836, 0.065107, 0.069273");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.011638, 0.011477, 0.011470, 0.011259, 0.011039, 0.010993, 0.009437");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.583920, 1.819580, 2.210330", \
                        "1.526180, 1.762510, 2.152590", \
                        "1.808840, 2.046510, 2.437260");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.485900, 1.667180, 1.861210", \
                        "1.418090, 1.598690, 1.789370", \
                        "1.698730, 1.878660, 2.074710");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.902319, 0.572814, -0.051640", \
                        "1.214926, 0.883544, 0.195433", \
                        "1.754708, 1.423325, 0.735220");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.723016, 0.494897, 0.420735", \
                        "1.037500, 0.812199, 0.730526", \
                        "1.576348, 1.348230, 1.251538");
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
                    values("0.071802, 0.071870, 0.072050, 0.072338, 0.072543, 0.072646, 0.072634", \
                        "0.071745, 0.071813, 0.071988, 0.072277, 0.072487, 0.072589, 0.072577", \
                        "0.071570, 0.071637, 0.071817, 0.072105, 0.072311, 0.072413, 0.072402", \
                        "0.071279, 0.071345, 0.071524, 0.071815, 0.072020, 0.072122, 0.072112", \
                        "0.071008, 0.071078, 0.071254, 0.071541, 0.071750, 0.071849, 0.071842", \
                        "0.071998, 0.072062, 0.072236, 0.072521, 0.072732, 0.072836, 0.072828", \
                        "0.083374, 0.083347, 0.083461, 0.083975, 0.084060, 0.084253, 0.084394");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.075326, 0.075342, 0.075447, 0.075635, 0.075795, 0.075706, -0.024648", \
                        "0.075266, 0.075279, 0.075390, 0.075576, 0.075736, 0.075642, -0.026338", \
                        "0.075091, 0.075109, 0.075213, 0.075398, 0.075563, 0.075469, -0.026348", \
                        "0.074804, 0.074817, 0.074924, 0.075111, 0.075272, 0.075177, -0.027871", \
                        "0.074567, 0.074579, 0.074686, 0.074865, 0.075029, 0.074948, -0.041377", \
                        "0.075788, 0.075794, 0.075886, 0.076040, 0.076198, 0.076140, -0.071216", \
                        "0.087607, 0.087649, 0.087609, 0.087752, 0.088091, 0.087993, -0.158535");
                }
            }
            max_capacitance : 0.097569;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.654090, 0.670560, 0.706510, 0.779910, 0.940010, 1.360260, 2.597310", \
                        "0.662400, 0.678860, 0.714810, 0.788240, 0.948340, 1.368590, 2.605600", \
                        "0.686010, 0.702490, 0.738420, 0.811850, 0.971930, 1.392230, 2.629190", \
                        "0.755210, 0.771720, 0.807630, 0.881020, 1.041160, 1.461460, 2.698400", \
                        "0.949150, 0.965660, 1.001610, 1.074960, 1.235050, 1.655370, 2.892340", \
                        "1.355650, 1.372140, 1.408120, 1.481510, 1.641470, 2.061800, 3.298730", \
                        "2.108340, 2.124840, 2.160770, 2.234210, 2.394330, 2.814330, 4.051430");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.428020, 0.451590, 0.507140, 0.626900, 0.913910, 1.738240, 4.200870", \
                        "0.436320, 0.459830, 0.515420, 0.635170, 0.922170, 1.746430, 4.209300", \
                        "0.459910, 0.483450, 0.539020, 0.658770, 0.945820, 1.770100, 4.232880", \
                        "0.529230, 0.552720, 0.608330, 0.728090, 1.015110, 1.839470, 4.302220", \
                        "0.723470, 0.747080, 0.802740, 0.922570, 1.209680, 2.034060, 4.497010", \
                        "1.131900, 1.156040, 1.212510, 1.332910, 1.620220, 2.444810, 4.907830", \
                        "1.890990, 1.916630, 1.975570, 2.098050, 2.386230, 3.211020, 5.674050");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.056020, 0.065680, 0.089520, 0.150610, 0.325270, 0.872830, 2.546650", \
                        "0.056000, 0.065670, 0.089490, 0.150670, 0.325070, 0.872710, 2.546680", \
                        "0.055940, 0.065670, 0.089500, 0.150660, 0.325210, 0.872810, 2.546660", \
                        "0.055970, 0.065670, 0.089510, 0.150770, 0.325010, 0.872580, 2.546940", \
                        "0.055970, 0.065660, 0.089510, 0.150640, 0.325410, 0.872930, 2.546530", \
                        "0.056060, 0.065750, 0.089630, 0.150660, 0.324990, 0.872380, 2.546640", \
                        "0.056260, 0.065950, 0.089790, 0.150920, 0.325220, 0.872450, 2.546400");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.071790, 0.091230, 0.139050, 0.256160, 0.622660, 1.782700, 5.262090", \
                        "0.071780, 0.091130, 0.139070, 0.256140, 0.622690, 1.781990, 5.261780", \
                        "0.071830, 0.091120, 0.139050, 0.256120, 0.623020, 1.782430, 5.261560", \
                        "0.071800, 0.091300, 0.139060, 0.256140, 0.622870, 1.782980, 5.261530", \
                        "0.072060, 0.091360, 0.139270, 0.256300, 0.623020, 1.782630, 5.262050", \
                        "0.074490, 0.093970, 0.141370, 0.257410, 0.623140, 1.782570, 5.261810", \
                        "0.081480, 0.100880, 0.147410, 0.261010, 0.624260, 1.781860, 5.262740");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
