/* test case of tests/loads.test: lib/omdcvs__tt_027C.lib cut down to fa_1, hs_1 and inv_1 without power groups, with max_capacitance and max_transition added */
library ("omdcvs__tt_027C") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_voltage : 1.80;
    nom_temperature : 27;
    operating_conditions ("tt_027C") {
        process : 1.0;
        voltage : 1.80;
        temperature : 27;
    }
    default_operating_conditions : "tt_027C";
    voltage_map ("VPWR", 1.80);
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
    cell ("omdcvs_fa_1") {
        area : 103.2240;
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
            max_transition : 0.210000;
            capacitance : 0.004278;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.005465;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.006347;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.006786;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.004781;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN_N") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.005193;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.012496;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SUM") {
            direction : "output";
            max_capacitance : 0.010000;
            function : "EN & ((A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.186719, 0.226869, 0.336924", \
                        "0.213342, 0.253303, 0.363413", \
                        "0.295570, 0.335409, 0.445579");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101755, 0.150307, 0.299004", \
                        "0.101976, 0.150362, 0.299067", \
                        "0.105241, 0.153334, 0.300679");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.187085, 0.227246, 0.337295", \
                        "0.213665, 0.253640, 0.363738", \
                        "0.295837, 0.335704, 0.445914");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101809, 0.150306, 0.298910", \
                        "0.101927, 0.150432, 0.299023", \
                        "0.105249, 0.153446, 0.300678");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.206749, 0.246771, 0.356717", \
                        "0.232348, 0.272292, 0.382268", \
                        "0.311308, 0.351540, 0.461818");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101670, 0.150191, 0.298761", \
                        "0.101850, 0.150265, 0.298812", \
                        "0.105786, 0.153331, 0.300135");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.206623, 0.246662, 0.356611", \
                        "0.232241, 0.272189, 0.382158", \
                        "0.311266, 0.351508, 0.461806");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101753, 0.150104, 0.298783", \
                        "0.101782, 0.150315, 0.298805", \
                        "0.105713, 0.153400, 0.300167");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.213913, 0.253888, 0.363739", \
                        "0.237658, 0.277575, 0.387427", \
                        "0.303845, 0.344032, 0.454220");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101614, 0.150108, 0.298641", \
                        "0.101679, 0.150058, 0.298642", \
                        "0.105077, 0.152515, 0.299608");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.212296, 0.252179, 0.361896", \
                        "0.236321, 0.276139, 0.385864", \
                        "0.302064, 0.342164, 0.452214");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101342, 0.149841, 0.298413", \
                        "0.101392, 0.149875, 0.298426", \
                        "0.104692, 0.152346, 0.299378");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.226945, 0.267134, 0.377127", \
                        "0.245609, 0.285666, 0.395705", \
                        "0.280268, 0.320644, 0.431420");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.101546, 0.149973, 0.298536", \
                        "0.101557, 0.150056, 0.298590", \
                        "0.103673, 0.152019, 0.299721");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.317611, 0.348175, 0.422124", \
                        "0.345809, 0.376345, 0.450363", \
                        "0.472841, 0.503253, 0.577344");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.076831, 0.103023, 0.180742", \
                        "0.076844, 0.103008, 0.180854", \
                        "0.077100, 0.103263, 0.180911");
                }
            }
        }
        pin ("SUM_N") {
            direction : "output";
            max_capacitance : 0.010000;
            function : "EN & ((A_N & B_N & CIN_N) | (A & B & CIN_N) | (A & B_N & CIN) | (A_N & B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.187234, 0.227068, 0.336723", \
                        "0.213896, 0.253539, 0.363261", \
                        "0.294467, 0.334049, 0.443929");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104457, 0.152971, 0.301668", \
                        "0.104537, 0.153063, 0.301749", \
                        "0.108143, 0.156318, 0.303526");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.187168, 0.226914, 0.336423", \
                        "0.213651, 0.253223, 0.362818", \
                        "0.294125, 0.333647, 0.443440");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104303, 0.152816, 0.301581", \
                        "0.104425, 0.152895, 0.301582", \
                        "0.108020, 0.156126, 0.303418");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.205897, 0.245521, 0.354957", \
                        "0.231345, 0.270893, 0.380405", \
                        "0.308837, 0.348694, 0.458607");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104341, 0.152880, 0.301600", \
                        "0.104443, 0.152928, 0.301683", \
                        "0.108462, 0.156081, 0.303092");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.206025, 0.245717, 0.355268", \
                        "0.231601, 0.271210, 0.380788", \
                        "0.309705, 0.349591, 0.459538");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104618, 0.152988, 0.301777", \
                        "0.104711, 0.153096, 0.301762", \
                        "0.108656, 0.156208, 0.303168");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.213521, 0.253175, 0.362695", \
                        "0.237192, 0.276787, 0.386327", \
                        "0.302854, 0.342714, 0.452607");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104459, 0.152921, 0.301703", \
                        "0.104466, 0.152963, 0.301737", \
                        "0.107780, 0.155509, 0.302720");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.213177, 0.252835, 0.362391", \
                        "0.237194, 0.276795, 0.386358", \
                        "0.302920, 0.342776, 0.452654");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104481, 0.153006, 0.301756", \
                        "0.104466, 0.153024, 0.301750", \
                        "0.107864, 0.155539, 0.302693");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.228083, 0.267995, 0.377574", \
                        "0.246462, 0.286215, 0.395881", \
                        "0.280244, 0.320285, 0.430831");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.104395, 0.152830, 0.301740", \
                        "0.104459, 0.152965, 0.301711", \
                        "0.106485, 0.155060, 0.302931");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.318081, 0.347877, 0.420893", \
                        "0.345808, 0.375610, 0.448693", \
                        "0.472558, 0.502220, 0.575467");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.077939, 0.103864, 0.182127", \
                        "0.077888, 0.103910, 0.182057", \
                        "0.078172, 0.104125, 0.182216");
                }
            }
        }
        pin ("COUT") {
            direction : "output";
            max_capacitance : 0.010000;
            function : "EN & ((A & B) | (A & CIN) | (B & CIN))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.169473, 0.207912, 0.315346", \
                        "0.197087, 0.235388, 0.343049", \
                        "0.276859, 0.315157, 0.422961");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.097382, 0.146099, 0.295818", \
                        "0.097624, 0.146220, 0.295859", \
                        "0.102319, 0.149815, 0.297311");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.178499, 0.216949, 0.324382", \
                        "0.203744, 0.242134, 0.349751", \
                        "0.273208, 0.312326, 0.421167");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.097259, 0.146014, 0.295782", \
                        "0.097352, 0.146103, 0.295806", \
                        "0.102662, 0.150660, 0.298058");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.175558, 0.213361, 0.320286", \
                        "0.200801, 0.238528, 0.345616", \
                        "0.272053, 0.309967, 0.417615");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.094983, 0.144281, 0.295035", \
                        "0.095095, 0.144364, 0.295038", \
                        "0.099060, 0.147349, 0.296212");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.197700, 0.236396, 0.344029", \
                        "0.221345, 0.259951, 0.367829", \
                        "0.269291, 0.308098, 0.416604");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.097526, 0.146299, 0.295976", \
                        "0.097609, 0.146350, 0.295986", \
                        "0.099894, 0.148223, 0.296809");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.366919, 0.398300, 0.473748", \
                        "0.395090, 0.426462, 0.501975", \
                        "0.521649, 0.552861, 0.628392");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.080726, 0.106717, 0.184622", \
                        "0.080701, 0.106727, 0.184653", \
                        "0.080846, 0.106901, 0.184730");
                }
            }
        }
        pin ("COUT_N") {
            direction : "output";
            max_capacitance : 0.010000;
            function : "EN & ((A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.166070, 0.204437, 0.311729", \
                        "0.193656, 0.231883, 0.339411", \
                        "0.272778, 0.311008, 0.418726");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.095436, 0.144205, 0.294080", \
                        "0.095708, 0.144380, 0.294088", \
                        "0.100412, 0.147862, 0.295621");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.173396, 0.211686, 0.318898", \
                        "0.198449, 0.236683, 0.344099", \
                        "0.266620, 0.305585, 0.414269");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.095194, 0.144044, 0.293984", \
                        "0.095283, 0.144131, 0.293984", \
                        "0.100595, 0.148527, 0.296215");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.169227, 0.206852, 0.313578", \
                        "0.194406, 0.231961, 0.338833", \
                        "0.264606, 0.302312, 0.409667");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.093013, 0.142298, 0.293218", \
                        "0.093146, 0.142313, 0.293184", \
                        "0.096952, 0.145223, 0.294326");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.191894, 0.230341, 0.337597", \
                        "0.215511, 0.253880, 0.361391", \
                        "0.262874, 0.301501, 0.409675");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.095469, 0.144181, 0.294055", \
                        "0.095541, 0.144264, 0.294073", \
                        "0.097920, 0.146179, 0.294952");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.355793, 0.386773, 0.461379", \
                        "0.383984, 0.414969, 0.489620", \
                        "0.510613, 0.541447, 0.616145");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.078343, 0.104274, 0.181909", \
                        "0.078369, 0.104189, 0.181896", \
                        "0.078520, 0.104454, 0.181976");
                }
            }
        }
    }
    cell ("omdcvs_hs_1") {
        area : 33.7824;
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
            max_transition : 0.210000;
            capacitance : 0.001049;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("I_N") {
            direction : "input";
            max_transition : 0.210000;
            capacitance : 0.001150;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.001577;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.001855;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        latch ("HB", "HB_N") {
            clear : "!EN";
            preset : "EN & (I | I_N)";
        }
        pin ("AO") {
            direction : "output";
            max_capacitance : 0.018000;
            function : "!(HB | RESET)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.358312, 0.387765, 0.457148", \
                        "0.381026, 0.410494, 0.479885", \
                        "0.441485, 0.470970, 0.540400");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.045468, 0.070974, 0.145766", \
                        "0.045476, 0.071008, 0.145783", \
                        "0.045564, 0.071060, 0.145778");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.339825, 0.414635, 0.633330", \
                        "0.372272, 0.447081, 0.665784", \
                        "0.498757, 0.573538, 0.792205");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.110672, 0.211998, 0.521490", \
                        "0.110678, 0.211924, 0.521500", \
                        "0.110725, 0.212028, 0.521485");
                }
            }
            timing () {
                related_pin : "I";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.349742, 0.379204, 0.448592", \
                        "0.374224, 0.403721, 0.473092", \
                        "0.447635, 0.477138, 0.546573");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.045491, 0.070965, 0.145788", \
                        "0.045515, 0.071024, 0.145797", \
                        "0.045622, 0.071034, 0.145793");
                }
            }
            timing () {
                related_pin : "I_N";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.348957, 0.378425, 0.447825", \
                        "0.373514, 0.402997, 0.472379", \
                        "0.447107, 0.476582, 0.546010");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.045503, 0.070996, 0.145763", \
                        "0.045514, 0.071002, 0.145797", \
                        "0.045577, 0.071038, 0.145828");
                }
            }
            timing () {
                related_pin : "RESET";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.036468, 0.057869, 0.120311", \
                        "0.064816, 0.088093, 0.150395", \
                        "0.113363, 0.161072, 0.257535");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.031319, 0.058466, 0.139895", \
                        "0.042581, 0.063492, 0.139812", \
                        "0.093266, 0.124882, 0.189603");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.100938, 0.174231, 0.391655", \
                        "0.125917, 0.199213, 0.417380", \
                        "0.196346, 0.285094, 0.506468");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.106071, 0.209846, 0.521031", \
                        "0.106701, 0.209818, 0.521039", \
                        "0.146928, 0.234397, 0.524298");
                }
            }
        }
    }
    cell ("omdcvs_inv_1") {
        area : 5.6304;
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
            max_transition : 0.400000;
            capacitance : 0.002008;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.018000;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.029011, 0.050004, 0.111957", \
                        "0.052749, 0.079698, 0.141981", \
                        "0.086382, 0.141855, 0.245722");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.021575, 0.048717, 0.130237", \
                        "0.036297, 0.056333, 0.130437", \
                        "0.082295, 0.117093, 0.184282");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.041470, 0.076489, 0.179151", \
                        "0.072193, 0.108009, 0.210800", \
                        "0.133517, 0.204578, 0.334149");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.040791, 0.091771, 0.244590", \
                        "0.052445, 0.094516, 0.244623", \
                        "0.111898, 0.162008, 0.274634");
                }
            }
        }
    }
}
