library ("omdcvs__ss_125C") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_voltage : 1.60;
    nom_temperature : 125;
    operating_conditions ("ss_125C") {
        process : 1.0;
        voltage : 1.60;
        temperature : 125;
    }
    default_operating_conditions : "ss_125C";
    voltage_map ("VPWR", 1.60);
    voltage_map ("VGND", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("omdcvs_grid") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.020000, 0.100000, 0.400000");
        index_2("0.002000, 0.006000, 0.018000");
    }
    power_lut_template ("omdcvs_grid") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.020000, 0.100000, 0.400000");
        index_2("0.002000, 0.006000, 0.018000");
    }
    cell ("omdcvs_fa_1") {
        area : 112.6080;
        leakage_power () {
            value : 5.936373;
            when : "!A & !A_N & !B & !B_N & !CIN & !CIN_N & !EN";
        }
        leakage_power () {
            value : 5.247963;
            when : "!A & !A_N & !B & !B_N & !CIN & !CIN_N & EN";
        }
        leakage_power () {
            value : 3.855430;
            when : "A & !A_N & B & !B_N & CIN & !CIN_N & EN";
        }
        cell_leakage_power : 5.013256;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003487;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.004428;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.005896;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            capacitance : 0.005877;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.004383;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN_N") {
            direction : "input";
            capacitance : 0.004894;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.012189;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SUM") {
            direction : "output";
            function : "EN & ((A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.353556, 0.417985, 0.589568", \
                        "0.381434, 0.445828, 0.617462", \
                        "0.487640, 0.551589, 0.723532");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.175288, 0.247040, 0.464449", \
                        "0.175319, 0.247079, 0.464477", \
                        "0.176108, 0.247785, 0.464801");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.022159, 0.022688, 0.022242", \
                        "0.022166, 0.022691, 0.022197", \
                        "0.022374, 0.022845, 0.022183");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.354750, 0.419031, 0.590429", \
                        "0.381893, 0.446145, 0.617592", \
                        "0.487774, 0.551595, 0.723364");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.174887, 0.246654, 0.464186", \
                        "0.174911, 0.246688, 0.464214", \
                        "0.175756, 0.247429, 0.464551");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.019145, 0.019616, 0.020458", \
                        "0.019128, 0.019599, 0.020454", \
                        "0.019288, 0.019718, 0.020629");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.390799, 0.454994, 0.626300", \
                        "0.418761, 0.482950, 0.654286", \
                        "0.512242, 0.576326, 0.748029");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.175222, 0.246912, 0.464129", \
                        "0.175237, 0.246927, 0.464136", \
                        "0.176196, 0.247656, 0.464426");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.017808, 0.018316, 0.017886", \
                        "0.017764, 0.018272, 0.017795", \
                        "0.017682, 0.018169, 0.017532");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.388738, 0.452788, 0.623930", \
                        "0.416988, 0.481026, 0.652192", \
                        "0.510512, 0.574453, 0.745978");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.174833, 0.246549, 0.463907", \
                        "0.174852, 0.246569, 0.463915", \
                        "0.175842, 0.247311, 0.464207");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.016968, 0.017429, 0.018265", \
                        "0.016933, 0.017395, 0.018237", \
                        "0.016867, 0.017316, 0.018217");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.404384, 0.468465, 0.639547", \
                        "0.432804, 0.496881, 0.667985", \
                        "0.514579, 0.578636, 0.750055");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.175134, 0.246796, 0.463930", \
                        "0.175141, 0.246802, 0.463927", \
                        "0.175851, 0.247317, 0.464107");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.014957, 0.015459, 0.014931", \
                        "0.014868, 0.015370, 0.014792", \
                        "0.014556, 0.015051, 0.014301");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.405030, 0.469114, 0.640217", \
                        "0.433977, 0.498057, 0.669185", \
                        "0.516672, 0.580735, 0.752173");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.175151, 0.246837, 0.463993", \
                        "0.175158, 0.246843, 0.463989", \
                        "0.175855, 0.247348, 0.464168");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.015363, 0.015814, 0.016637", \
                        "0.015295, 0.015746, 0.016577", \
                        "0.015104, 0.015547, 0.016431");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.437038, 0.501528, 0.672742", \
                        "0.461659, 0.526144, 0.697596", \
                        "0.519263, 0.583509, 0.755239");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.174869, 0.246490, 0.463695", \
                        "0.174920, 0.246543, 0.463724", \
                        "0.175756, 0.247193, 0.463991");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.580662, 0.635649, 0.773655", \
                        "0.606175, 0.661216, 0.799400", \
                        "0.729019, 0.783835, 0.922075");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.150462, 0.201966, 0.356006", \
                        "0.150461, 0.201946, 0.355961", \
                        "0.150546, 0.202081, 0.356007");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.009367, 0.009881, 0.010758", \
                        "0.009047, 0.009560, 0.010461", \
                        "0.008464, 0.008940, 0.009868");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.044780, 0.045025, 0.043849", \
                        "0.044046, 0.044295, 0.043074", \
                        "0.043247, 0.043482, 0.042038");
                }
            }
        }
        pin ("SUM_N") {
            direction : "output";
            function : "EN & ((A_N & B_N & CIN_N) | (A & B & CIN_N) | (A & B_N & CIN) | (A_N & B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.344656, 0.408628, 0.579422", \
                        "0.372609, 0.436534, 0.607362", \
                        "0.478382, 0.541824, 0.712986");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173687, 0.245513, 0.463277", \
                        "0.173679, 0.245527, 0.463284", \
                        "0.174545, 0.246268, 0.463596");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.019732, 0.020207, 0.021051", \
                        "0.019718, 0.020190, 0.021045", \
                        "0.019858, 0.020289, 0.021200");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.349247, 0.413219, 0.583983", \
                        "0.376501, 0.440446, 0.611250", \
                        "0.481836, 0.545306, 0.716448");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173726, 0.245502, 0.463144", \
                        "0.173707, 0.245502, 0.463143", \
                        "0.174628, 0.246276, 0.463461");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.023213, 0.023749, 0.023303", \
                        "0.023221, 0.023755, 0.023261", \
                        "0.023408, 0.023886, 0.023231");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.383607, 0.447306, 0.617746", \
                        "0.411503, 0.475208, 0.645702", \
                        "0.504452, 0.568076, 0.739042");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173881, 0.245658, 0.463230", \
                        "0.173898, 0.245670, 0.463232", \
                        "0.175011, 0.246494, 0.463549");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.017385, 0.017846, 0.018680", \
                        "0.017334, 0.017795, 0.018641", \
                        "0.017295, 0.017732, 0.018638");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.381398, 0.445113, 0.615694", \
                        "0.409670, 0.473370, 0.643971", \
                        "0.503023, 0.566635, 0.737632");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173892, 0.245693, 0.463334", \
                        "0.173910, 0.245710, 0.463342", \
                        "0.175019, 0.246533, 0.463662");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.017570, 0.018079, 0.017642", \
                        "0.017532, 0.018039, 0.017554", \
                        "0.017455, 0.017942, 0.017300");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.395787, 0.459411, 0.629775", \
                        "0.424147, 0.487764, 0.658151", \
                        "0.505571, 0.569186, 0.739924");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173876, 0.245639, 0.463178", \
                        "0.173889, 0.245646, 0.463179", \
                        "0.174683, 0.246216, 0.463383");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.015875, 0.016332, 0.017166", \
                        "0.015813, 0.016269, 0.017109", \
                        "0.015635, 0.016084, 0.016976");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.396642, 0.460292, 0.630706", \
                        "0.425556, 0.489203, 0.659644", \
                        "0.508037, 0.571685, 0.742478");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173978, 0.245764, 0.463304", \
                        "0.173989, 0.245771, 0.463304", \
                        "0.174763, 0.246324, 0.463505");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.014300, 0.014801, 0.014549", \
                        "0.014222, 0.014724, 0.014433", \
                        "0.013946, 0.014443, 0.014023");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.429288, 0.493705, 0.665289", \
                        "0.453920, 0.518303, 0.690057", \
                        "0.512104, 0.576187, 0.747969");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173726, 0.245435, 0.463053", \
                        "0.173771, 0.245479, 0.463064", \
                        "0.174476, 0.246032, 0.463292");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.573145, 0.627906, 0.766100", \
                        "0.598756, 0.653528, 0.791828", \
                        "0.721730, 0.776243, 0.914439");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148935, 0.200557, 0.355584", \
                        "0.148932, 0.200548, 0.355563", \
                        "0.149011, 0.200696, 0.355665");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.009481, 0.009967, 0.010792", \
                        "0.009146, 0.009638, 0.010496", \
                        "0.008560, 0.009038, 0.009953");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.046444, 0.046723, 0.045918", \
                        "0.045746, 0.046028, 0.045187", \
                        "0.045072, 0.045342, 0.044317");
                }
            }
        }
        pin ("COUT") {
            direction : "output";
            function : "EN & ((A & B) | (A & CIN) | (B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.319421, 0.379887, 0.545208", \
                        "0.348898, 0.409364, 0.574848", \
                        "0.456621, 0.517012, 0.683213");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.169611, 0.241248, 0.460289", \
                        "0.169732, 0.241334, 0.460315", \
                        "0.171683, 0.242645, 0.460732");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.025528, 0.025987, 0.026794", \
                        "0.025514, 0.025971, 0.026797", \
                        "0.025659, 0.026096, 0.027006");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.333537, 0.393942, 0.559161", \
                        "0.362138, 0.422580, 0.587893", \
                        "0.452451, 0.513112, 0.679301");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.169363, 0.241093, 0.460238", \
                        "0.169363, 0.241089, 0.460233", \
                        "0.171541, 0.242481, 0.460668");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.018274, 0.018729, 0.019525", \
                        "0.018178, 0.018637, 0.019444", \
                        "0.017844, 0.018304, 0.019202");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.325540, 0.384371, 0.547948", \
                        "0.354013, 0.412845, 0.576498", \
                        "0.445053, 0.503984, 0.668286");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.164413, 0.236703, 0.457638", \
                        "0.164454, 0.236728, 0.457644", \
                        "0.166023, 0.237678, 0.457896");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.015718, 0.016156, 0.016937", \
                        "0.015641, 0.016080, 0.016871", \
                        "0.015403, 0.015843, 0.016710");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.375637, 0.436707, 0.602653", \
                        "0.403819, 0.464941, 0.631173", \
                        "0.476131, 0.537152, 0.703887");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.169796, 0.241460, 0.460510", \
                        "0.169861, 0.241502, 0.460520", \
                        "0.171043, 0.242311, 0.460788");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.658648, 0.714613, 0.855409", \
                        "0.685251, 0.741260, 0.882184", \
                        "0.807989, 0.863833, 1.004707");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.161263, 0.212965, 0.367695", \
                        "0.161260, 0.212954, 0.367665", \
                        "0.161302, 0.213035, 0.367719");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.009025, 0.009560, 0.010492", \
                        "0.008719, 0.009254, 0.010210", \
                        "0.008156, 0.008657, 0.009636");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.048168, 0.048451, 0.047251", \
                        "0.047515, 0.047802, 0.046554", \
                        "0.046837, 0.047112, 0.045630");
                }
            }
        }
        pin ("COUT_N") {
            direction : "output";
            function : "EN & ((A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.304557, 0.365041, 0.530001", \
                        "0.333942, 0.394440, 0.559589", \
                        "0.441219, 0.501682, 0.667585");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.160083, 0.231666, 0.450647", \
                        "0.160212, 0.231756, 0.450669", \
                        "0.162389, 0.233180, 0.451105");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.023355, 0.023803, 0.024584", \
                        "0.023332, 0.023781, 0.024585", \
                        "0.023492, 0.023919, 0.024809");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.316524, 0.376978, 0.541921", \
                        "0.344995, 0.405485, 0.570528", \
                        "0.434460, 0.495233, 0.661176");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.159846, 0.231526, 0.450616", \
                        "0.159847, 0.231523, 0.450611", \
                        "0.162426, 0.233130, 0.451093");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.016786, 0.017233, 0.018013", \
                        "0.016698, 0.017149, 0.017940", \
                        "0.016414, 0.016865, 0.017746");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.309656, 0.368426, 0.531633", \
                        "0.338035, 0.396815, 0.560119", \
                        "0.428262, 0.487180, 0.651162");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.154795, 0.227049, 0.448010", \
                        "0.154839, 0.227077, 0.448016", \
                        "0.156694, 0.228177, 0.448299");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.014976, 0.015406, 0.016166", \
                        "0.014904, 0.015336, 0.016108", \
                        "0.014707, 0.015138, 0.015988");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.364698, 0.426042, 0.592105", \
                        "0.392546, 0.453894, 0.620191", \
                        "0.464990, 0.526161, 0.692780");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.160304, 0.231890, 0.450866", \
                        "0.160370, 0.231945, 0.450882", \
                        "0.161601, 0.232789, 0.451166");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.651129, 0.707818, 0.849550", \
                        "0.677159, 0.733865, 0.875671", \
                        "0.798948, 0.855503, 0.997178");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.153126, 0.205047, 0.360056", \
                        "0.153126, 0.205042, 0.360041", \
                        "0.153147, 0.205108, 0.360112");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.009175, 0.009698, 0.010590", \
                        "0.008851, 0.009373, 0.010289", \
                        "0.008257, 0.008741, 0.009682");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.047286, 0.047520, 0.046287", \
                        "0.046598, 0.046836, 0.045556", \
                        "0.045841, 0.046065, 0.044557");
                }
            }
        }
    }
    cell ("omdcvs_hs_1") {
        area : 35.6592;
        leakage_power () {
            value : 1.531812;
            when : "!I & !I_N & !EN & !RESET";
        }
        leakage_power () {
            value : 1.510008;
            when : "!I & !I_N & EN & !RESET";
        }
        leakage_power () {
            value : 1.822567;
            when : "I & !I_N & EN & !RESET";
        }
        cell_leakage_power : 1.621462;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("I") {
            direction : "input";
            capacitance : 0.001001;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("I_N") {
            direction : "input";
            capacitance : 0.001115;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.001591;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET") {
            direction : "input";
            capacitance : 0.001959;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("AO") {
            direction : "output";
            function : "!((EN & (I | I_N)) | RESET)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.770464, 0.824897, 0.954995", \
                        "0.800716, 0.855147, 0.985244", \
                        "0.893260, 0.947688, 1.077784");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.085291, 0.133778, 0.280229", \
                        "0.085292, 0.133779, 0.280227", \
                        "0.085294, 0.133782, 0.280231");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.582946, 0.699078, 1.033406", \
                        "0.616085, 0.732217, 1.066547", \
                        "0.743805, 0.859924, 1.194229");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.174962, 0.324728, 0.786319", \
                        "0.174960, 0.324729, 0.786318", \
                        "0.174984, 0.324744, 0.786325");
                }
            }
            internal_power () {
                related_pin : "EN";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.022582, 0.022754, 0.022924", \
                        "0.022442, 0.022614, 0.022784", \
                        "0.022300, 0.022471, 0.022641");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.032534, 0.032648, 0.032716", \
                        "0.032409, 0.032523, 0.032594", \
                        "0.032178, 0.032291, 0.032370");
                }
            }
            timing () {
                related_pin : "I";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.752959, 0.807391, 0.937492", \
                        "0.784985, 0.839417, 0.969518", \
                        "0.883382, 0.937811, 1.067911");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.085288, 0.133773, 0.280229", \
                        "0.085292, 0.133779, 0.280226", \
                        "0.085293, 0.133781, 0.280230");
                }
            }
            internal_power () {
                related_pin : "I";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.024345, 0.024517, 0.024687", \
                        "0.024339, 0.024511, 0.024681", \
                        "0.024398, 0.024569, 0.024739");
                }
            }
            timing () {
                related_pin : "I_N";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.751901, 0.806333, 0.936435", \
                        "0.784005, 0.838437, 0.968538", \
                        "0.882548, 0.936977, 1.067078");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.085292, 0.133779, 0.280227", \
                        "0.085285, 0.133773, 0.280229", \
                        "0.085297, 0.133783, 0.280229");
                }
            }
            internal_power () {
                related_pin : "I_N";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.024016, 0.024188, 0.024358", \
                        "0.024014, 0.024185, 0.024355", \
                        "0.024078, 0.024249, 0.024419");
                }
            }
            timing () {
                related_pin : "RESET";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.067347, 0.108124, 0.227506", \
                        "0.101533, 0.142461, 0.262042", \
                        "0.205955, 0.267289, 0.394258");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.062931, 0.115909, 0.274933", \
                        "0.064264, 0.115796, 0.274929", \
                        "0.120930, 0.161468, 0.286797");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.157614, 0.269032, 0.600396", \
                        "0.184797, 0.297138, 0.629766", \
                        "0.265978, 0.385184, 0.718625");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.163176, 0.318841, 0.785148", \
                        "0.163198, 0.318841, 0.785149", \
                        "0.192451, 0.330573, 0.785157");
                }
            }
            internal_power () {
                related_pin : "RESET";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("-0.000595, -0.000587, -0.000582", \
                        "-0.000767, -0.000718, -0.000677", \
                        "-0.000875, -0.000825, -0.000750");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.009405, 0.009448, 0.009463", \
                        "0.009230, 0.009320, 0.009399", \
                        "0.009108, 0.009165, 0.009264");
                }
            }
        }
    }
    cell ("omdcvs_inv_1") {
        area : 5.6304;
        leakage_power () {
            value : 0.014460;
            when : "!A";
        }
        leakage_power () {
            value : 4.110093;
            when : "A";
        }
        cell_leakage_power : 2.062276;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001989;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.045840, 0.081550, 0.187063", \
                        "0.078754, 0.115081, 0.221129", \
                        "0.156110, 0.224781, 0.351161");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.038001, 0.084924, 0.225778", \
                        "0.044913, 0.085721, 0.225779", \
                        "0.100843, 0.143277, 0.246433");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.052909, 0.097762, 0.230274", \
                        "0.083895, 0.128701, 0.261751", \
                        "0.147663, 0.231242, 0.382377");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.053928, 0.119519, 0.316307", \
                        "0.061563, 0.119971, 0.316305", \
                        "0.132472, 0.187076, 0.335544");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("-0.000760, -0.000671, -0.000625", \
                        "-0.001045, -0.000870, -0.000719", \
                        "-0.001021, -0.000998, -0.000866");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.005248, 0.005346, 0.005400", \
                        "0.005032, 0.005157, 0.005298", \
                        "0.005243, 0.005189, 0.005208");
                }
            }
        }
    }
    cell ("omdcvs_tap") {
        area : 3.7536;
        cell_leakage_power : 0.000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("omdcvs_fill") {
        area : 1.8768;
        cell_leakage_power : 0.000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
