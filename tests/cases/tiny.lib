library ("tiny") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        cell_leakage_power : 0.0020000000;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        cell_leakage_power : 0.0100000000;
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.75;
    }
}
