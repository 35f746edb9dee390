Ashquad transistor path for the model's comparison: ladders, converter and loads on the full-scale 1 MHz code stream
.include $HEADER
.include $NETLIST
.include $ROOT/analog/ashquad_analog.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/loads.inc
.include $ROOT/benches/include/static_logic.inc
.include $ROOT/benches/include/code_stream.inc
Vvdda vdda 0 {vdd}

.include $ROOT/benches/include/converter.inc

* one whole period from 1.5 us, as in the sfdr bench; without a maximum step ngspice would hold every step to 1 ns
.control
set num_threads=1
tran 1n 2.5u 0 4n
wrdata model_path_wave.txt i(vmeasp) i(vmeasn)
.endc
