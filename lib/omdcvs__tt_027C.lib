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
    power_lut_template ("omdcvs_grid") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.020000, 0.100000, 0.400000");
        index_2("0.002000, 0.006000, 0.018000");
    }
    cell ("omdcvs_fa_1") {
        area : 112.6080;
        leakage_power () {
            value : 0.154844;
            when : "!A & !A_N & !B & !B_N & !CIN & !CIN_N & !EN";
        }
        leakage_power () {
            value : 0.149591;
            when : "!A & !A_N & !B & !B_N & !CIN & !CIN_N & EN";
        }
        leakage_power () {
            value : 0.138124;
            when : "A & !A_N & B & !B_N & CIN & !CIN_N & EN";
        }
        cell_leakage_power : 0.147520;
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
            capacitance : 0.003464;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.004399;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.005948;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : "input";
            capacitance : 0.005928;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.004469;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN_N") {
            direction : "input";
            capacitance : 0.004980;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.012331;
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
                    values("0.231735, 0.279237, 0.410237", \
                        "0.258260, 0.305563, 0.436560", \
                        "0.345805, 0.392835, 0.523584");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.125164, 0.181620, 0.354683", \
                        "0.125249, 0.181710, 0.354728", \
                        "0.128102, 0.184005, 0.355553");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.027176, 0.027866, 0.029076", \
                        "0.027198, 0.027848, 0.029054", \
                        "0.027864, 0.028392, 0.029527");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.232176, 0.279609, 0.410535", \
                        "0.258361, 0.305600, 0.436530", \
                        "0.345756, 0.392764, 0.523470");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124953, 0.181440, 0.354595", \
                        "0.125039, 0.181530, 0.354640", \
                        "0.128031, 0.183942, 0.355504");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.023633, 0.024290, 0.025517", \
                        "0.023604, 0.024228, 0.025481", \
                        "0.024218, 0.024734, 0.025964");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.252471, 0.299804, 0.430618", \
                        "0.277171, 0.324421, 0.455245", \
                        "0.356900, 0.404112, 0.535012");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.125108, 0.181536, 0.354513", \
                        "0.125165, 0.181588, 0.354535", \
                        "0.128198, 0.183802, 0.355249");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.023229, 0.023894, 0.025095", \
                        "0.023220, 0.023870, 0.025068", \
                        "0.023544, 0.024111, 0.025288");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.251318, 0.298578, 0.429331", \
                        "0.276164, 0.323340, 0.454095", \
                        "0.355572, 0.402742, 0.533583");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124906, 0.181367, 0.354444", \
                        "0.124967, 0.181421, 0.354466", \
                        "0.128079, 0.183695, 0.355200");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.021786, 0.022432, 0.023656", \
                        "0.021743, 0.022375, 0.023617", \
                        "0.021980, 0.022539, 0.023812");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.260909, 0.308177, 0.438879", \
                        "0.284118, 0.331334, 0.462036", \
                        "0.348894, 0.396174, 0.527067");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.125039, 0.181454, 0.354399", \
                        "0.125076, 0.181482, 0.354408", \
                        "0.127592, 0.183262, 0.354966");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.020818, 0.021478, 0.022665", \
                        "0.020778, 0.021429, 0.022613", \
                        "0.020833, 0.021429, 0.022616");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.261466, 0.308741, 0.439461", \
                        "0.285204, 0.332430, 0.463149", \
                        "0.350355, 0.397647, 0.528560");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.125068, 0.181488, 0.354433", \
                        "0.125098, 0.181516, 0.354440", \
                        "0.127604, 0.183283, 0.354997");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.020495, 0.021126, 0.022332", \
                        "0.020443, 0.021063, 0.022287", \
                        "0.020590, 0.021150, 0.022408");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.279087, 0.326650, 0.457607", \
                        "0.297716, 0.345133, 0.476142", \
                        "0.330938, 0.378879, 0.510300");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124953, 0.181350, 0.354320", \
                        "0.125004, 0.181407, 0.354351", \
                        "0.127495, 0.183495, 0.355220");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.397589, 0.431475, 0.512822", \
                        "0.424520, 0.458390, 0.539792", \
                        "0.554510, 0.588210, 0.669635");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.089073, 0.116882, 0.199546", \
                        "0.089078, 0.116876, 0.199524", \
                        "0.089225, 0.117059, 0.199618");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.012848, 0.013559, 0.014865", \
                        "0.012435, 0.013117, 0.014440", \
                        "0.011909, 0.012535, 0.013867");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.057007, 0.057285, 0.057619", \
                        "0.055879, 0.056155, 0.056493", \
                        "0.055298, 0.055540, 0.055842");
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
                    values("0.226601, 0.273935, 0.404599", \
                        "0.253219, 0.300330, 0.430988", \
                        "0.338889, 0.385812, 0.516240");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124304, 0.180820, 0.354045", \
                        "0.124367, 0.180890, 0.354066", \
                        "0.127697, 0.183585, 0.355008");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.024342, 0.025005, 0.026237", \
                        "0.024313, 0.024942, 0.026197", \
                        "0.024875, 0.025395, 0.026630");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.228953, 0.276269, 0.406886", \
                        "0.255205, 0.302313, 0.432937", \
                        "0.340934, 0.387900, 0.518314");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124297, 0.180786, 0.353958", \
                        "0.124359, 0.180852, 0.353973", \
                        "0.127854, 0.183687, 0.354952");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.028298, 0.029003, 0.030215", \
                        "0.028320, 0.028984, 0.030195", \
                        "0.028939, 0.029475, 0.030621");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.248200, 0.295326, 0.425741", \
                        "0.272838, 0.319877, 0.450331", \
                        "0.351320, 0.398405, 0.529032");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124421, 0.180928, 0.354114", \
                        "0.124482, 0.180982, 0.354132", \
                        "0.127845, 0.183466, 0.354936");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.022192, 0.022837, 0.024056", \
                        "0.022139, 0.022762, 0.024007", \
                        "0.022501, 0.023038, 0.024293");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.247074, 0.294210, 0.424725", \
                        "0.271954, 0.318996, 0.449511", \
                        "0.350536, 0.397619, 0.528269");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124431, 0.180960, 0.354175", \
                        "0.124493, 0.181013, 0.354195", \
                        "0.127853, 0.183487, 0.355004");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.022843, 0.023513, 0.024705", \
                        "0.022842, 0.023493, 0.024681", \
                        "0.023153, 0.023724, 0.024902");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.255664, 0.302736, 0.433124", \
                        "0.278849, 0.325868, 0.456263", \
                        "0.342962, 0.390087, 0.520726");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124420, 0.180935, 0.354143", \
                        "0.124458, 0.180968, 0.354152", \
                        "0.127109, 0.182845, 0.354747");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.020887, 0.021528, 0.022747", \
                        "0.020836, 0.021464, 0.022700", \
                        "0.020968, 0.021538, 0.022813");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.256507, 0.303606, 0.434036", \
                        "0.280225, 0.327270, 0.457705", \
                        "0.344841, 0.391992, 0.522670");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124486, 0.181004, 0.354191", \
                        "0.124519, 0.181031, 0.354202", \
                        "0.127162, 0.182902, 0.354793");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.019742, 0.020404, 0.021618", \
                        "0.019703, 0.020355, 0.021569", \
                        "0.019742, 0.020343, 0.021575");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.274637, 0.322247, 0.453674", \
                        "0.293296, 0.340753, 0.472174", \
                        "0.327202, 0.375098, 0.506669");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.124423, 0.180924, 0.354166", \
                        "0.124460, 0.180963, 0.354173", \
                        "0.127127, 0.183147, 0.355036");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.392938, 0.426547, 0.507645", \
                        "0.419991, 0.453557, 0.534658", \
                        "0.550101, 0.583471, 0.664491");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.087865, 0.115607, 0.198658", \
                        "0.087863, 0.115607, 0.198652", \
                        "0.087990, 0.115795, 0.198792");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.012871, 0.013562, 0.014795", \
                        "0.012391, 0.013071, 0.014359", \
                        "0.011875, 0.012518, 0.013860");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.058345, 0.058651, 0.059108", \
                        "0.057239, 0.057541, 0.057997", \
                        "0.056708, 0.056977, 0.057393");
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
                    values("0.214596, 0.260154, 0.388205", \
                        "0.242132, 0.287529, 0.415754", \
                        "0.327728, 0.373049, 0.501185");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.123471, 0.180343, 0.354745", \
                        "0.123643, 0.180461, 0.354775", \
                        "0.127314, 0.183057, 0.355586");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.031121, 0.031775, 0.032974", \
                        "0.031056, 0.031681, 0.032923", \
                        "0.031601, 0.032134, 0.033388");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.223344, 0.268912, 0.396946", \
                        "0.247646, 0.293161, 0.421355", \
                        "0.318473, 0.364739, 0.493567");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.123391, 0.180292, 0.354734", \
                        "0.123467, 0.180346, 0.354744", \
                        "0.128495, 0.184220, 0.356190");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.024023, 0.024678, 0.025872", \
                        "0.023908, 0.024553, 0.025781", \
                        "0.023882, 0.024463, 0.025765");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.217371, 0.262252, 0.389720", \
                        "0.241747, 0.286553, 0.414137", \
                        "0.314076, 0.359042, 0.486898");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.121074, 0.178478, 0.353888", \
                        "0.121146, 0.178522, 0.353896", \
                        "0.124381, 0.180774, 0.354634");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.020945, 0.021576, 0.022744", \
                        "0.020872, 0.021489, 0.022684", \
                        "0.020980, 0.021540, 0.022799");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.246979, 0.292992, 0.421651", \
                        "0.270052, 0.315950, 0.444793", \
                        "0.316504, 0.362672, 0.491824");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.123627, 0.180487, 0.354864", \
                        "0.123697, 0.180543, 0.354874", \
                        "0.126237, 0.182501, 0.355672");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.453333, 0.487862, 0.570891", \
                        "0.480777, 0.515303, 0.598374", \
                        "0.610485, 0.644859, 0.727847");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.096096, 0.123653, 0.206234", \
                        "0.096085, 0.123655, 0.206220", \
                        "0.096165, 0.123772, 0.206314");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.012469, 0.013209, 0.014587", \
                        "0.012079, 0.012792, 0.014187", \
                        "0.011597, 0.012254, 0.013648");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.060720, 0.061030, 0.061450", \
                        "0.059680, 0.059988, 0.060412", \
                        "0.059142, 0.059417, 0.059800");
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
                    values("0.204415, 0.249912, 0.377654", \
                        "0.231925, 0.277268, 0.405222", \
                        "0.316386, 0.361777, 0.489724");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.116349, 0.173174, 0.347570", \
                        "0.116541, 0.173300, 0.347597", \
                        "0.120408, 0.176067, 0.348518");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.028393, 0.029030, 0.030189", \
                        "0.028326, 0.028935, 0.030145", \
                        "0.028903, 0.029421, 0.030642");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.211822, 0.257341, 0.385111", \
                        "0.235991, 0.281453, 0.409397", \
                        "0.305274, 0.351621, 0.480369");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.116273, 0.173126, 0.347558", \
                        "0.116357, 0.173180, 0.347567", \
                        "0.121505, 0.177273, 0.349209");
                }
            }
            internal_power () {
                related_pin : "B_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.021911, 0.022551, 0.023714", \
                        "0.021798, 0.022428, 0.023626", \
                        "0.021818, 0.022383, 0.023652");
                }
            }
            timing () {
                related_pin : "CIN_N";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.206493, 0.251280, 0.378456", \
                        "0.230755, 0.275468, 0.402787", \
                        "0.301657, 0.346603, 0.474303");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.113893, 0.171273, 0.346722", \
                        "0.113979, 0.171324, 0.346729", \
                        "0.117378, 0.173751, 0.347584");
                }
            }
            internal_power () {
                related_pin : "CIN_N";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.019794, 0.020410, 0.021545", \
                        "0.019718, 0.020321, 0.021487", \
                        "0.019856, 0.020400, 0.021628");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.239118, 0.285211, 0.413882", \
                        "0.262043, 0.307988, 0.436776", \
                        "0.308708, 0.355009, 0.484043");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.116518, 0.173309, 0.347656", \
                        "0.116588, 0.173367, 0.347668", \
                        "0.119542, 0.175689, 0.348582");
                }
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.449537, 0.484602, 0.568179", \
                        "0.476290, 0.511332, 0.594913", \
                        "0.605398, 0.640302, 0.723761");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.091214, 0.118887, 0.201626", \
                        "0.091213, 0.118889, 0.201624", \
                        "0.091258, 0.118989, 0.201724");
                }
            }
            internal_power () {
                related_pin : "EN";
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.012693, 0.013416, 0.014741", \
                        "0.012282, 0.012975, 0.014316", \
                        "0.011749, 0.012385, 0.013733");
                }
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.059815, 0.060079, 0.060400", \
                        "0.058724, 0.058985, 0.059311", \
                        "0.058128, 0.058360, 0.058651");
                }
            }
        }
    }
    cell ("omdcvs_hs_1") {
        area : 35.6592;
        leakage_power () {
            value : 0.053653;
            when : "!I & !I_N & !EN & !RESET";
        }
        leakage_power () {
            value : 0.053665;
            when : "!I & !I_N & EN & !RESET";
        }
        leakage_power () {
            value : 0.050281;
            when : "I & !I_N & EN & !RESET";
        }
        cell_leakage_power : 0.052533;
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
            capacitance : 0.001061;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("I_N") {
            direction : "input";
            capacitance : 0.001180;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.001614;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET") {
            direction : "input";
            capacitance : 0.001973;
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
                    values("0.423093, 0.456065, 0.532132", \
                        "0.446425, 0.479392, 0.555458", \
                        "0.508177, 0.541155, 0.617238");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.049978, 0.077363, 0.157093", \
                        "0.049984, 0.077362, 0.157093", \
                        "0.050040, 0.077400, 0.157109");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.399921, 0.489392, 0.750813", \
                        "0.433450, 0.522920, 0.784339", \
                        "0.565313, 0.654765, 0.916147");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.127216, 0.246051, 0.607600", \
                        "0.127214, 0.246054, 0.607601", \
                        "0.127236, 0.246066, 0.607605");
                }
            }
            internal_power () {
                related_pin : "EN";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.028597, 0.028803, 0.028974", \
                        "0.028418, 0.028625, 0.028794", \
                        "0.028393, 0.028598, 0.028770");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.040368, 0.040526, 0.040729", \
                        "0.040101, 0.040258, 0.040462", \
                        "0.039770, 0.039925, 0.040127");
                }
            }
            timing () {
                related_pin : "I";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.412633, 0.445606, 0.521675", \
                        "0.437652, 0.470624, 0.546693", \
                        "0.511401, 0.544383, 0.620472");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.049960, 0.077367, 0.157088", \
                        "0.049975, 0.077363, 0.157091", \
                        "0.050027, 0.077410, 0.157106");
                }
            }
            internal_power () {
                related_pin : "I";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.030409, 0.030616, 0.030787", \
                        "0.030417, 0.030624, 0.030795", \
                        "0.030688, 0.030893, 0.031066");
                }
            }
            timing () {
                related_pin : "I_N";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.412118, 0.445089, 0.521160", \
                        "0.437177, 0.470149, 0.546219", \
                        "0.511040, 0.544022, 0.620111");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.049978, 0.077367, 0.157091", \
                        "0.049965, 0.077369, 0.157089", \
                        "0.050031, 0.077412, 0.157107");
                }
            }
            internal_power () {
                related_pin : "I_N";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.029992, 0.030199, 0.030370", \
                        "0.030004, 0.030211, 0.030382", \
                        "0.030291, 0.030496, 0.030670");
                }
            }
            timing () {
                related_pin : "RESET";
                timing_sense : "negative_unate";
                cell_fall ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.039204, 0.062246, 0.129335", \
                        "0.068949, 0.093145, 0.160224", \
                        "0.122034, 0.172286, 0.272362");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.033263, 0.062230, 0.149057", \
                        "0.042786, 0.065955, 0.149024", \
                        "0.094431, 0.127004, 0.193591");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.120412, 0.208038, 0.467560", \
                        "0.148106, 0.235788, 0.496380", \
                        "0.233529, 0.332171, 0.592902");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.122574, 0.243847, 0.607164", \
                        "0.122662, 0.243848, 0.607164", \
                        "0.155167, 0.259845, 0.607490");
                }
            }
            internal_power () {
                related_pin : "RESET";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("-0.001081, -0.001068, -0.001059", \
                        "-0.001312, -0.001244, -0.001186", \
                        "-0.001429, -0.001398, -0.001327");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.011150, 0.011256, 0.011333", \
                        "0.010887, 0.010999, 0.011164", \
                        "0.010803, 0.010845, 0.010941");
                }
            }
        }
    }
    cell ("omdcvs_inv_1") {
        area : 5.6304;
        leakage_power () {
            value : 0.003305;
            when : "!A";
        }
        leakage_power () {
            value : 0.213723;
            when : "A";
        }
        cell_leakage_power : 0.108514;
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
            capacitance : 0.002008;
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
                    values("0.028986, 0.049980, 0.111945", \
                        "0.052761, 0.079780, 0.142012", \
                        "0.086394, 0.141923, 0.245771");
                }
                fall_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.021584, 0.048688, 0.130097", \
                        "0.036157, 0.056045, 0.130171", \
                        "0.082053, 0.116926, 0.184093");
                }
                cell_rise ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.041436, 0.076410, 0.179130", \
                        "0.072188, 0.107911, 0.210779", \
                        "0.133521, 0.204594, 0.334148");
                }
                rise_transition ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.040781, 0.091734, 0.244554", \
                        "0.052168, 0.094230, 0.244557", \
                        "0.111749, 0.161760, 0.274502");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("-0.000976, -0.000848, -0.000778", \
                        "-0.001309, -0.001109, -0.000911", \
                        "-0.001012, -0.001112, -0.001042");
                }
                rise_power ("omdcvs_grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.006208, 0.006402, 0.006534", \
                        "0.005999, 0.006105, 0.006311", \
                        "0.006703, 0.006510, 0.006356");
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
