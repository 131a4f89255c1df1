# Combinational paths from input ports to output ports, with the bench's input edge (100 ps from 0 to 100%,
# 60 ps between 20 and 80%) and 2.5 fF, about an inverter's input, on every output. Times in ns, capacitance in pF.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.06 [all_inputs]
set_load 0.0025 [all_outputs]
