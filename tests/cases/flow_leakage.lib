library ("sky130_fd_sc_hd__ff_100C_1v95") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 30.0;
            when : "CLK&D";
        }
        cell_leakage_power : 35.37;
        area : 25.02;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        cell_leakage_power : 0.5;
    }
    cell ("sky130_fd_sc_hd__mux2_4") {
        area : 11.26;
    }
}
