library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__ha_1") {
        leakage_power () {
            value : 0.0065943000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0054430000;
            when : "!A&!B";
        }
        area : 12.512000000;
        cell_footprint : "sky130_fd_sc_hd__ha";
        pin ("A") {
            direction : "input";
            capacitance : 0.0018;
        }
    }
}
