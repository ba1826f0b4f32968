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
            capacitance : 0.001986;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002095;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001877;
            internal_power () {
                when : "(D&Q)|(!D&!Q)";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.003425, 0.003503, 0.003597, 0.003566, 0.003655, 0.003684, 0.003811");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.001580, 0.001435, 0.001437, 0.001393, 0.001338, 0.001247, -0.002443");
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
                    values("0.033661, 0.033563, 0.033349, 0.033163, 0.033423, 0.036428, 0.039648");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.284480, 0.834300, 2.501000");
                }
                related_pin : "CLK_N";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.772866, 0.996120, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001708;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001722;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001694;
            internal_power () {
                when : "!CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.019613, 0.019533, 0.019395, 0.019309, 0.019508, 0.020220, 0.028535");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.017658, 0.017497, 0.017311, 0.016968, 0.016757, 0.017291, 0.016458");
                }
            }
            internal_power () {
                when : "!CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.026546, 0.026415, 0.026308, 0.026340, 0.026530, 0.027512, 0.033969");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.014130, 0.013951, 0.013809, 0.013543, 0.013611, 0.014385, 0.022716");
                }
            }
            internal_power () {
                when : "CLK_N&!Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.016751, 0.016710, 0.016483, 0.016444, 0.016586, 0.017347, 0.014841");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.055249, 0.055029, 0.054975, 0.054554, 0.054361, 0.054803, 0.054531");
                }
            }
            internal_power () {
                when : "CLK_N&Q";
                fall_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.063781, 0.063615, 0.063573, 0.063538, 0.063720, 0.064853, 0.071960");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    values("0.011740, 0.011682, 0.011424, 0.011166, 0.011256, 0.012000, 0.009318");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.102540, 1.269710, 1.442930", \
                        "1.156920, 1.328120, 1.497310", \
                        "1.555050, 1.726260, 1.895450");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("1.090450, 1.277100, 1.508730", \
                        "1.139470, 1.324770, 1.555730", \
                        "1.537600, 1.724240, 1.954530");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.723954, 0.452652, 0.118454", \
                        "0.960523, 0.688282, 0.354083", \
                        "1.254354, 0.982114, 0.648853");
                }
                related_pin : "CLK_N";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.601916, 0.361593, 0.278983", \
                        "0.843177, 0.611304, 0.518367", \
                        "1.134193, 0.896686, 0.784974");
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
                    values("0.075820, 0.075872, 0.076049, 0.076341, 0.076597, 0.076732, 0.076727", \
                        "0.075770, 0.075822, 0.075994, 0.076287, 0.076535, 0.076669, 0.076674", \
                        "0.075600, 0.075660, 0.075830, 0.076124, 0.076369, 0.076506, 0.076509", \
                        "0.075343, 0.075394, 0.075564, 0.075859, 0.076108, 0.076240, 0.076246", \
                        "0.075639, 0.075690, 0.075859, 0.076147, 0.076397, 0.076532, 0.076533", \
                        "0.078393, 0.078446, 0.078607, 0.078890, 0.079141, 0.079277, 0.079279", \
                        "0.095329, 0.095324, 0.095532, 0.095901, 0.095987, 0.096178, 0.096217");
                }
                related_pin : "CLK_N";
                rise_power ("power_outputs_1") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.078313, 0.078285, 0.078329, 0.078443, 0.078557, 0.078327, 0.060546", \
                        "0.078250, 0.078221, 0.078266, 0.078380, 0.078487, 0.078265, 0.060395", \
                        "0.078081, 0.078056, 0.078097, 0.078214, 0.078327, 0.078109, 0.060503", \
                        "0.077828, 0.077801, 0.077844, 0.077958, 0.078074, 0.077859, 0.060098", \
                        "0.078205, 0.078174, 0.078204, 0.078307, 0.078415, 0.078226, 0.058404", \
                        "0.081209, 0.081161, 0.081163, 0.081224, 0.081352, 0.081149, 0.055096", \
                        "0.098656, 0.098429, 0.098440, 0.098591, 0.098643, 0.098558, 0.064896");
                }
            }
            max_capacitance : 0.137315;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.524590, 0.538090, 0.568500, 0.632920, 0.781350, 1.188740, 2.394980", \
                        "0.531620, 0.545120, 0.575470, 0.639920, 0.788350, 1.195700, 2.402000", \
                        "0.551690, 0.565250, 0.595560, 0.660040, 0.808450, 1.215850, 2.422090", \
                        "0.610470, 0.623980, 0.654330, 0.718790, 0.867250, 1.274620, 2.480900", \
                        "0.746990, 0.760510, 0.790830, 0.855300, 1.003750, 1.411220, 2.617600", \
                        "0.950890, 0.964420, 0.994770, 1.059230, 1.207710, 1.615180, 2.821530", \
                        "1.189260, 1.202810, 1.233170, 1.297640, 1.446060, 1.853380, 3.059630");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.359310, 0.379050, 0.423090, 0.511090, 0.708530, 1.274690, 2.963930", \
                        "0.366310, 0.386040, 0.430080, 0.518080, 0.715510, 1.281640, 2.970870", \
                        "0.386390, 0.406160, 0.450200, 0.538190, 0.735630, 1.301710, 2.991190", \
                        "0.445190, 0.464980, 0.509020, 0.597100, 0.794580, 1.360730, 3.050170", \
                        "0.582140, 0.602090, 0.646480, 0.734630, 0.932180, 1.498340, 3.188030", \
                        "0.787260, 0.807870, 0.853180, 0.942050, 1.139800, 1.706160, 3.395810", \
                        "1.029080, 1.050980, 1.098290, 1.188690, 1.386770, 1.953560, 3.643200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.044480, 0.053420, 0.075730, 0.134430, 0.306880, 0.848120, 2.480870", \
                        "0.044480, 0.053420, 0.075730, 0.134410, 0.306870, 0.848160, 2.480980", \
                        "0.044480, 0.053410, 0.075740, 0.134440, 0.306900, 0.848090, 2.480850", \
                        "0.044480, 0.053410, 0.075740, 0.134420, 0.306850, 0.848020, 2.479310", \
                        "0.044500, 0.053440, 0.075770, 0.134490, 0.306960, 0.847590, 2.481020", \
                        "0.044620, 0.053560, 0.075870, 0.134540, 0.306760, 0.847490, 2.480750", \
                        "0.044800, 0.053750, 0.076030, 0.134650, 0.306650, 0.847650, 2.479600");
                }
                related_pin : "CLK_N";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.028173, 0.079370, 0.223607, 0.629961, 1.774770, 5.000000");
                    index_2("0.000500, 0.001487, 0.004424, 0.013160, 0.039147, 0.116447, 0.346384");
                    values("0.065240, 0.079300, 0.112290, 0.190050, 0.446200, 1.274110, 3.761070", \
                        "0.065230, 0.079320, 0.112300, 0.189950, 0.445830, 1.274260, 3.760930", \
                        "0.065160, 0.079340, 0.112290, 0.189980, 0.445890, 1.273870, 3.761540", \
                        "0.065350, 0.079420, 0.112360, 0.190130, 0.446160, 1.274140, 3.761610", \
                        "0.066330, 0.080250, 0.113040, 0.190440, 0.446220, 1.273280, 3.761560", \
                        "0.069510, 0.083520, 0.115760, 0.191720, 0.446510, 1.273310, 3.760970", \
                        "0.076450, 0.090340, 0.121400, 0.194820, 0.447370, 1.273820, 3.760440");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
}
