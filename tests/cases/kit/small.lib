library ("small") {
    time_unit : "1ns";
    cell ("small_cell") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("0.100000, 0.200000, 0.500000", \
                        "0.300000, 0.400000, 0.700000", \
                        "0.600000, 0.800000, 1.100000");
                }
                rise_transition ("grid") {
                    index_1("0.020000, 0.100000, 0.400000");
                    index_2("0.002000, 0.006000, 0.018000");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
            }
        }
    }
}
