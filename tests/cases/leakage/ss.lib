library ("case_ss") {
    leakage_power_unit : "1nW";
    default_cell_leakage_power : 0.0;
    cell ("case__up_1") {
        area : 6.2560;
        cell_leakage_power : 0.006;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__down_1") {
        area : 6.2560;
        cell_leakage_power : 0.004;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__equal_1") {
        area : 6.2560;
        cell_leakage_power : 0.005;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__just_above_1") {
        area : 6.2560;
        cell_leakage_power : 0.0050001;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__up_10") {
        area : 6.2560;
        cell_leakage_power : 0.001;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__letter_1") {
        area : 6.2560;
        cell_leakage_power : 0.005nW;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__zero_1") {
        area : 6.2560;
        cell_leakage_power : 0.0;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
    cell ("case__no_power_1") {
        area : 6.2560;
        leakage_power () {
            when : "A";
            value : 0.25;
        }
    }
}
