library ("broken") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("x") {
        pin ("Y") {
            timing () {
                cell_rise ("scalar") {
                    values("0.1, oops");
                }
            }
        }
    }
}
