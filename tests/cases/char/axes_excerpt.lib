library ("uxen_axes_excerpt") {
    delay_model : "table_lookup";
    cell ("case__no_table_1") {
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("case__power_first_1") {
        pin ("Y") {
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0200000000, 0.9000000000");
                    index_2("0.0010000000, 0.0400000000");
                    values("0.0010000000, 0.0020000000", \
                        "0.0030000000, 0.0040000000");
                }
            }
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.2000000000");
                    values("0.0500000000, 0.0800000000, 0.9000000000", \
                        "0.0600000000, 0.0900000000, 0.9100000000", \
                        "0.1500000000, 0.1800000000, 1.0000000000");
                }
            }
        }
    }
    cell ("case__bad_value_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000pF");
                    values("0.0500000000, 0.9000000000", \
                        "0.1500000000, 1.0000000000");
                }
            }
        }
    }
    cell ("case__bad_line_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000";
                    index_2("0.0005000000, 0.2000000000");
                    values("0.0500000000, 0.9000000000", \
                        "0.1500000000, 1.0000000000");
                }
            }
        }
    }
}
