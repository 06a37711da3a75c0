* Buffer whose inner part does not exist, so ngspice cannot build the circuit
.subckt broken_buffer A Y VDD VSS
x_inner A Y VDD VSS no_such_part
.ends broken_buffer
