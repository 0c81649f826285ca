library ("ilde__tt_025C_1v80") {
    cell ("ilde_ha_1") {
        cell_leakage_power : 1.33;
        pin ("A") {
            direction : "input";
        }
    }
}
