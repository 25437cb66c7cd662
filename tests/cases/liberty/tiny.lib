library ("uxen__tiny") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_ux_and2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08");
        index_2("0.001, 0.002, 0.004, 0.008, 0.016");
    }
    power_lut_template ("power_ux_and2_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08");
        index_2("0.001, 0.002, 0.004, 0.008, 0.016");
    }
    cell ("ux_and2_1") {
        area : 4.6920;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001700;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001700;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.016;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.100000, 0.101000, 0.102000, 0.103000, 0.104000", \
                        "0.110000, 0.111000, 0.112000, 0.113000, 0.114000", \
                        "0.120000, 0.121000, 0.122000, 0.123000, 0.124000", \
                        "0.130000, 0.131000, 0.132000, 0.133000, 0.134000");
                }
                rise_transition ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.200000, 0.201000, 0.202000, 0.203000, 0.204000", \
                        "0.210000, 0.211000, 0.212000, 0.213000, 0.214000", \
                        "0.220000, 0.221000, 0.222000, 0.223000, 0.224000", \
                        "0.230000, 0.231000, 0.232000, 0.233000, 0.234000");
                }
                cell_fall ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.300000, 0.301000, 0.302000, 0.303000, 0.304000", \
                        "0.310000, 0.311000, 0.312000, 0.313000, 0.314000", \
                        "0.320000, 0.321000, 0.322000, 0.323000, 0.324000", \
                        "0.330000, 0.331000, 0.332000, 0.333000, 0.334000");
                }
                fall_transition ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.400000, 0.401000, 0.402000, 0.403000, 0.404000", \
                        "0.410000, 0.411000, 0.412000, 0.413000, 0.414000", \
                        "0.420000, 0.421000, 0.422000, 0.423000, 0.424000", \
                        "0.430000, 0.431000, 0.432000, 0.433000, 0.434000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.900000, 0.901000, 0.902000, 0.903000, 0.904000", \
                        "0.910000, 0.911000, 0.912000, 0.913000, 0.914000", \
                        "0.920000, 0.921000, 0.922000, 0.923000, 0.924000", \
                        "0.930000, 0.931000, 0.932000, 0.933000, 0.934000");
                }
                fall_power ("power_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.950000, 0.951000, 0.952000, 0.953000, 0.954000", \
                        "0.960000, 0.961000, 0.962000, 0.963000, 0.964000", \
                        "0.970000, 0.971000, 0.972000, 0.973000, 0.974000", \
                        "0.980000, 0.981000, 0.982000, 0.983000, 0.984000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.500000, 0.501000, 0.502000, 0.503000, 0.504000", \
                        "0.510000, 0.511000, 0.512000, 0.513000, 0.514000", \
                        "0.520000, 0.521000, 0.522000, 0.523000, 0.524000", \
                        "0.530000, 0.531000, 0.532000, 0.533000, 0.534000");
                }
                rise_transition ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.600000, 0.601000, 0.602000, 0.603000, 0.604000", \
                        "0.610000, 0.611000, 0.612000, 0.613000, 0.614000", \
                        "0.620000, 0.621000, 0.622000, 0.623000, 0.624000", \
                        "0.630000, 0.631000, 0.632000, 0.633000, 0.634000");
                }
                cell_fall ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.700000, 0.701000, 0.702000, 0.703000, 0.704000", \
                        "0.710000, 0.711000, 0.712000, 0.713000, 0.714000", \
                        "0.720000, 0.721000, 0.722000, 0.723000, 0.724000", \
                        "0.730000, 0.731000, 0.732000, 0.733000, 0.734000");
                }
                fall_transition ("delay_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("0.800000, 0.801000, 0.802000, 0.803000, 0.804000", \
                        "0.810000, 0.811000, 0.812000, 0.813000, 0.814000", \
                        "0.820000, 0.821000, 0.822000, 0.823000, 0.824000", \
                        "0.830000, 0.831000, 0.832000, 0.833000, 0.834000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("1.000000, 1.001000, 1.002000, 1.003000, 1.004000", \
                        "1.010000, 1.011000, 1.012000, 1.013000, 1.014000", \
                        "1.020000, 1.021000, 1.022000, 1.023000, 1.024000", \
                        "1.030000, 1.031000, 1.032000, 1.033000, 1.034000");
                }
                fall_power ("power_ux_and2_1") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016");
                    values("1.050000, 1.051000, 1.052000, 1.053000, 1.054000", \
                        "1.060000, 1.061000, 1.062000, 1.063000, 1.064000", \
                        "1.070000, 1.071000, 1.072000, 1.073000, 1.074000", \
                        "1.080000, 1.081000, 1.082000, 1.083000, 1.084000");
                }
            }
        }
    }
}
