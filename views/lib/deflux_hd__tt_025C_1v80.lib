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
            fall_capacitance : 0.001831;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001808;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.004034, 0.004114, 0.004241, 0.004264, 0.004285, 0.004336, 0.004346");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("-0.000982, -0.000986, -0.001048, -0.001090, -0.001107, -0.001108, -0.001137");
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
                    values("0.043269, 0.043096, 0.042847, 0.042646, 0.042546, 0.043217, 0.046100");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.226521, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.585353, 0.834300, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001706;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001712;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001699;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.025324, 0.025256, 0.025025, 0.024851, 0.024732, 0.024922, 0.025417");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.022080, 0.022127, 0.021861, 0.021509, 0.021141, 0.021057, 0.021282");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.033564, 0.033420, 0.033209, 0.032979, 0.032923, 0.033258, 0.033896");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.018158, 0.017972, 0.017957, 0.017665, 0.017483, 0.017688, 0.017969");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.021320, 0.021034, 0.020950, 0.020718, 0.020652, 0.020840, 0.021326");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.070100, 0.069937, 0.069681, 0.069422, 0.069045, 0.068914, 0.069177");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.081438, 0.081414, 0.081134, 0.081012, 0.080950, 0.081113, 0.081676");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.014690, 0.014502, 0.014518, 0.014281, 0.014128, 0.014247, 0.014590");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.874268, 1.078370, 1.367070", \
                        "0.872253, 1.075680, 1.366390", \
                        "1.169010, 1.371090, 1.662480");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.839355, 0.948120, 1.006530", \
                        "0.831299, 0.940735, 0.999146", \
                        "1.134770, 1.244870, 1.301940");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.578446, 0.265840, -0.100526", \
                        "0.866646, 0.554039, 0.052741", \
                        "1.318190, 1.004644, 0.504285");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.508039, 0.366287, 0.432939", \
                        "0.797177, 0.656363, 0.715506", \
                        "1.244967, 1.096643, 1.111663");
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
                    values("0.091383, 0.091443, 0.091605, 0.091889, 0.092167, 0.092378, 0.092433", \
                        "0.091273, 0.091332, 0.091488, 0.091783, 0.092061, 0.092260, 0.092311", \
                        "0.091058, 0.091113, 0.091269, 0.091563, 0.091842, 0.092041, 0.092097", \
                        "0.090773, 0.090832, 0.090985, 0.091280, 0.091560, 0.091758, 0.091814", \
                        "0.090505, 0.090560, 0.090717, 0.091011, 0.091288, 0.091487, 0.091545", \
                        "0.090985, 0.091041, 0.091195, 0.091485, 0.091761, 0.091959, 0.092014", \
                        "0.093279, 0.093336, 0.093487, 0.093771, 0.094043, 0.094242, 0.094298");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.092747, 0.092755, 0.092847, 0.093045, 0.093305, 0.093343, 0.091726", \
                        "0.092629, 0.092636, 0.092734, 0.092924, 0.093188, 0.093228, 0.091834", \
                        "0.092409, 0.092420, 0.092522, 0.092706, 0.092970, 0.093006, 0.091623", \
                        "0.092126, 0.092137, 0.092237, 0.092423, 0.092689, 0.092722, 0.090982", \
                        "0.091865, 0.091876, 0.091980, 0.092162, 0.092425, 0.092471, 0.090575", \
                        "0.092429, 0.092436, 0.092531, 0.092697, 0.092951, 0.093007, 0.090855", \
                        "0.094979, 0.094978, 0.095052, 0.095188, 0.095429, 0.095465, 0.092366");
                }
            }
            max_capacitance : 0.131910;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.422840, 0.432290, 0.451390, 0.487350, 0.556050, 0.703270, 1.068960", \
                        "0.428180, 0.437620, 0.456710, 0.492740, 0.561390, 0.708600, 1.074300", \
                        "0.440900, 0.450350, 0.469440, 0.505410, 0.574120, 0.721320, 1.086990", \
                        "0.471700, 0.481160, 0.500230, 0.536200, 0.604930, 0.752120, 1.117810", \
                        "0.544820, 0.554250, 0.573380, 0.609340, 0.678020, 0.825260, 1.190930", \
                        "0.690560, 0.700010, 0.719130, 0.755090, 0.823780, 0.971000, 1.336730", \
                        "0.933620, 0.943070, 0.962160, 0.998170, 1.066870, 1.214080, 1.579680");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.277550, 0.290370, 0.318540, 0.376250, 0.497270, 0.797380, 1.581970", \
                        "0.282880, 0.295710, 0.323890, 0.381590, 0.502630, 0.802710, 1.587350", \
                        "0.295600, 0.308440, 0.336600, 0.394300, 0.515350, 0.815430, 1.600070", \
                        "0.326410, 0.339240, 0.367430, 0.425120, 0.546160, 0.846240, 1.630890", \
                        "0.399570, 0.412420, 0.440620, 0.498320, 0.619380, 0.919490, 1.704250", \
                        "0.545690, 0.558640, 0.587040, 0.644880, 0.765980, 1.066120, 1.850940", \
                        "0.790060, 0.803370, 0.832240, 0.890560, 1.011900, 1.312320, 2.097170");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.037660, 0.043260, 0.055500, 0.083020, 0.149150, 0.324830, 0.809740", \
                        "0.037650, 0.043250, 0.055500, 0.083040, 0.149150, 0.324790, 0.809920", \
                        "0.037650, 0.043260, 0.055490, 0.083010, 0.149160, 0.324790, 0.809770", \
                        "0.037640, 0.043250, 0.055500, 0.083030, 0.149150, 0.324790, 0.809310", \
                        "0.037650, 0.043230, 0.055500, 0.083020, 0.149170, 0.324910, 0.809600", \
                        "0.037680, 0.043260, 0.055530, 0.083040, 0.149180, 0.324900, 0.809910", \
                        "0.037730, 0.043320, 0.055570, 0.083130, 0.149200, 0.324880, 0.809770");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.000500, 0.001310, 0.003435, 0.009002, 0.023592, 0.061833, 0.162058");
                    values("0.045820, 0.057120, 0.083030, 0.139720, 0.290210, 0.711400, 1.837940", \
                        "0.045860, 0.057120, 0.082980, 0.139720, 0.290150, 0.711440, 1.839000", \
                        "0.045840, 0.057150, 0.083020, 0.139700, 0.290110, 0.711440, 1.838870", \
                        "0.045820, 0.057120, 0.082990, 0.139720, 0.290130, 0.711480, 1.838980", \
                        "0.045890, 0.057150, 0.083060, 0.139720, 0.290210, 0.711520, 1.839210", \
                        "0.046500, 0.057770, 0.083640, 0.140190, 0.290130, 0.711380, 1.837730", \
                        "0.048430, 0.059690, 0.085360, 0.141380, 0.290880, 0.711260, 1.838760");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
