library ("gpiov2_case") {
    nom_voltage : 1.800000;
    cell ("sky130_fd_io__top_gpiov2") {
    }
}
