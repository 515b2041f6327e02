/* test case of tests/loads.test: lib/omdcvs__ss_125C.lib cut down to fa_1, hs_1 and inv_1 without power groups, with max_capacitance and max_transition added */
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
            max_transition : 0.280000;
            capacitance : 0.004207;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.005401;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.006235;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.006683;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.004688;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN_N") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.005095;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.012355;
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
                    values("0.289366, 0.344938, 0.491981", \
                        "0.317900, 0.373439, 0.520560", \
                        "0.425590, 0.480657, 0.627934");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.145201, 0.207546, 0.396747", \
                        "0.145197, 0.207628, 0.396788", \
                        "0.146448, 0.208668, 0.397262");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.290044, 0.345636, 0.492668", \
                        "0.318527, 0.374088, 0.521195", \
                        "0.426130, 0.481222, 0.628506");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.145145, 0.207553, 0.396696", \
                        "0.145269, 0.207700, 0.396745", \
                        "0.146539, 0.208769, 0.397255");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.325603, 0.380991, 0.527837", \
                        "0.354875, 0.410234, 0.557114", \
                        "0.452551, 0.507844, 0.655048");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.145059, 0.207381, 0.396373", \
                        "0.145046, 0.207428, 0.396394", \
                        "0.146583, 0.208535, 0.396847");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.325389, 0.380782, 0.527641", \
                        "0.354640, 0.410004, 0.556889", \
                        "0.452374, 0.507689, 0.654908");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.145116, 0.207398, 0.396411", \
                        "0.145146, 0.207469, 0.396397", \
                        "0.146625, 0.208624, 0.396871");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.337292, 0.392583, 0.539233", \
                        "0.366581, 0.421869, 0.568542", \
                        "0.452765, 0.508032, 0.654975");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.144920, 0.207318, 0.396171", \
                        "0.144937, 0.207317, 0.396162", \
                        "0.146039, 0.208074, 0.396445");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.334445, 0.389563, 0.535928", \
                        "0.364224, 0.419324, 0.565707", \
                        "0.450431, 0.505512, 0.652168");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.144423, 0.206744, 0.395716", \
                        "0.144534, 0.206756, 0.395711", \
                        "0.145591, 0.207521, 0.395990");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.361217, 0.416797, 0.563542", \
                        "0.386791, 0.442346, 0.589256", \
                        "0.447936, 0.503366, 0.650489");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.144718, 0.207006, 0.395965", \
                        "0.144734, 0.207017, 0.395982", \
                        "0.145903, 0.207911, 0.396284");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.465875, 0.514183, 0.635781", \
                        "0.493123, 0.541489, 0.663214", \
                        "0.616395, 0.664538, 0.786299");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124633, 0.170449, 0.307646", \
                        "0.124683, 0.170437, 0.307665", \
                        "0.124751, 0.170601, 0.307734");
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
                    values("0.289307, 0.344206, 0.490400", \
                        "0.317935, 0.372806, 0.519077", \
                        "0.424926, 0.479316, 0.625783");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148316, 0.210643, 0.400032", \
                        "0.148326, 0.210757, 0.400058", \
                        "0.149783, 0.211905, 0.400558");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.289482, 0.344214, 0.490160", \
                        "0.317708, 0.372424, 0.518447", \
                        "0.424549, 0.478811, 0.625063");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148074, 0.210335, 0.399723", \
                        "0.148027, 0.210355, 0.399759", \
                        "0.149486, 0.211586, 0.400276");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.323415, 0.377963, 0.523728", \
                        "0.352531, 0.407093, 0.552921", \
                        "0.449368, 0.503884, 0.650130");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148033, 0.210438, 0.399727", \
                        "0.148051, 0.210452, 0.399704", \
                        "0.149821, 0.211577, 0.400209");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.323395, 0.378087, 0.524111", \
                        "0.352619, 0.407293, 0.553350", \
                        "0.449947, 0.504589, 0.651036");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148506, 0.210792, 0.400080", \
                        "0.148560, 0.210914, 0.400095", \
                        "0.150130, 0.212093, 0.400523");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.335810, 0.390429, 0.536317", \
                        "0.365013, 0.419619, 0.565533", \
                        "0.450890, 0.505499, 0.651707");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148398, 0.210718, 0.399917", \
                        "0.148333, 0.210643, 0.399918", \
                        "0.149454, 0.211513, 0.400207");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.335020, 0.389609, 0.535520", \
                        "0.364751, 0.419340, 0.565270", \
                        "0.450967, 0.505546, 0.651750");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148369, 0.210634, 0.399872", \
                        "0.148371, 0.210640, 0.399924", \
                        "0.149449, 0.211432, 0.400199");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.362240, 0.417211, 0.563068", \
                        "0.387462, 0.442388, 0.588465", \
                        "0.447696, 0.502490, 0.648891");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.148277, 0.210560, 0.399860", \
                        "0.148175, 0.210544, 0.399829", \
                        "0.149590, 0.211534, 0.400176");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.466406, 0.513827, 0.634420", \
                        "0.493226, 0.540696, 0.661446", \
                        "0.615992, 0.663233, 0.784114");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.127119, 0.172948, 0.310763", \
                        "0.126976, 0.172916, 0.310704", \
                        "0.127199, 0.173064, 0.310784");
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
                    values("0.256207, 0.308452, 0.450081", \
                        "0.286349, 0.338588, 0.480401", \
                        "0.394330, 0.446486, 0.588783");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.136456, 0.198612, 0.388929", \
                        "0.136617, 0.198661, 0.388959", \
                        "0.139818, 0.200737, 0.389601");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.270850, 0.323026, 0.464567", \
                        "0.300606, 0.352795, 0.494449", \
                        "0.394306, 0.446843, 0.589315");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.136114, 0.198343, 0.388837", \
                        "0.136129, 0.198284, 0.388842", \
                        "0.139733, 0.200650, 0.389539");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.267904, 0.318545, 0.458499", \
                        "0.297442, 0.348098, 0.488158", \
                        "0.391820, 0.442595, 0.583245");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.131374, 0.194148, 0.386388", \
                        "0.131501, 0.194161, 0.386385", \
                        "0.134087, 0.195704, 0.386813");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.305268, 0.357826, 0.499638", \
                        "0.334868, 0.387483, 0.529597", \
                        "0.411350, 0.464053, 0.606773");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.136673, 0.198912, 0.389244", \
                        "0.136781, 0.198938, 0.389203", \
                        "0.138697, 0.200095, 0.389581");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.533043, 0.582441, 0.706273", \
                        "0.560694, 0.610141, 0.734104", \
                        "0.683466, 0.732733, 0.856698");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.130051, 0.176122, 0.314071", \
                        "0.129954, 0.176092, 0.314031", \
                        "0.130004, 0.176138, 0.314064");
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
                    values("0.251046, 0.303005, 0.444198", \
                        "0.281133, 0.333086, 0.474469", \
                        "0.388966, 0.440874, 0.582719");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.133501, 0.195552, 0.386081", \
                        "0.133689, 0.195677, 0.386101", \
                        "0.137048, 0.197781, 0.386767");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.262829, 0.314715, 0.455850", \
                        "0.292444, 0.344341, 0.485580", \
                        "0.385272, 0.437581, 0.579637");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.133172, 0.195360, 0.386059", \
                        "0.133054, 0.195355, 0.386047", \
                        "0.136809, 0.197795, 0.386773");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.257676, 0.308009, 0.447605", \
                        "0.287281, 0.337591, 0.477273", \
                        "0.381097, 0.431573, 0.571777");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.128440, 0.191241, 0.383710", \
                        "0.128499, 0.191228, 0.383736", \
                        "0.131214, 0.192888, 0.384121");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.296210, 0.348391, 0.489602", \
                        "0.325785, 0.378027, 0.519518", \
                        "0.401967, 0.454333, 0.596477");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.133776, 0.195898, 0.386393", \
                        "0.133783, 0.195899, 0.386431", \
                        "0.135850, 0.197279, 0.386832");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.517066, 0.565880, 0.688556", \
                        "0.544727, 0.593598, 0.716396", \
                        "0.667575, 0.716289, 0.839097");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.126490, 0.172327, 0.309916", \
                        "0.126460, 0.172311, 0.309872", \
                        "0.126584, 0.172498, 0.309895");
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
            max_transition : 0.280000;
            capacitance : 0.001024;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("I_N") {
            direction : "input";
            max_transition : 0.280000;
            capacitance : 0.001125;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.001546;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET") {
            direction : "input";
            max_transition : 0.400000;
            capacitance : 0.001835;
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
                    values("0.628905, 0.676136, 0.790616", \
                        "0.658676, 0.705887, 0.820360", \
                        "0.748054, 0.795259, 0.909741");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.074408, 0.117387, 0.247387", \
                        "0.074394, 0.117345, 0.247344", \
                        "0.074363, 0.117325, 0.247388");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.496030, 0.594552, 0.879063", \
                        "0.528526, 0.627065, 0.911560", \
                        "0.653900, 0.752420, 1.036903");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.153091, 0.282641, 0.682890", \
                        "0.153093, 0.282624, 0.682887", \
                        "0.153118, 0.282646, 0.682893");
                }
            }
            timing () {
                related_pin : "I";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.615920, 0.663134, 0.777618", \
                        "0.647361, 0.694574, 0.809065", \
                        "0.743677, 0.790904, 0.905389");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.074366, 0.117300, 0.247387", \
                        "0.074381, 0.117444, 0.247387", \
                        "0.074376, 0.117333, 0.247382");
                }
            }
            timing () {
                related_pin : "I_N";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.614421, 0.661630, 0.776122", \
                        "0.645981, 0.693191, 0.807679", \
                        "0.742504, 0.789705, 0.904195");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.074370, 0.117447, 0.247388", \
                        "0.074382, 0.117464, 0.247351", \
                        "0.074355, 0.117357, 0.247389");
                }
            }
            timing () {
                related_pin : "RESET";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.059959, 0.096195, 0.202403", \
                        "0.093830, 0.130102, 0.236436", \
                        "0.191073, 0.249057, 0.367036");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.056087, 0.103097, 0.243977", \
                        "0.058764, 0.103090, 0.243976", \
                        "0.115629, 0.154009, 0.260996");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.133756, 0.228691, 0.511081", \
                        "0.158462, 0.253999, 0.537401", \
                        "0.227205, 0.335377, 0.619698");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.142629, 0.277514, 0.681827", \
                        "0.142701, 0.277481, 0.681834", \
                        "0.182167, 0.296598, 0.682203");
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
            capacitance : 0.001992;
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
                    values("0.045886, 0.081577, 0.187057", \
                        "0.078655, 0.115054, 0.221048", \
                        "0.156086, 0.224721, 0.351150");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.038054, 0.085051, 0.225877", \
                        "0.044986, 0.086050, 0.225834", \
                        "0.101102, 0.143580, 0.246606");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.053008, 0.097801, 0.230300", \
                        "0.083930, 0.128724, 0.261750", \
                        "0.147622, 0.231222, 0.382389");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.053956, 0.119618, 0.316352", \
                        "0.061914, 0.120082, 0.316328", \
                        "0.132752, 0.187249, 0.335632");
                }
            }
        }
    }
}
