library ("ilde__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("ilde_fa_1") {
        area : 21.114;
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.8");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.8");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.8");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.8");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.9");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.8");
                }
            }
        }
    }
    cell ("ilde_ha_1") {
        area : 23.46;
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.06");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.06");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.06");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.06");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.107");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.95");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.0230506, 0.0531329");
                    index_2("0.0005, 0.0013029, 0.0033953");
                    values("0.05, 0.06, 0.07", \
                        "0.08, 0.09, 0.1", \
                        "0.11, 0.12, 0.06");
                }
            }
        }
    }
}
