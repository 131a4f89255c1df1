library ("gpiov2_case") {
    voltage_map("VSS",0.000000);
    voltage_map("VCCD",1.800000);
    voltage_map("VCCHIB",1.800000);
    voltage_map("VDDA",3.300000);
    voltage_map("VDDIO",3.300000);
    voltage_map("VDDIO_Q",3.300000);
    voltage_map("VSSA",0.000000);
    voltage_map("VSSD",0.000000);
    voltage_map("VSSIO",0.000000);
    voltage_map("VSSIO_Q",0.000000);
    voltage_map("VSWITCH",1.800000);
    cell ("sky130_fd_io__top_gpiov2") {
    }
}
