* simcheck @CELL@ at @CORNER@: functional check and swing against the Verilog model (timing/simcheck.py)
.lib "@MODELS@" @LIB@
.include "@NETLIST@"
.option gmin=1e-15
.temp @TEMP@
Vpwr vpwr 0 @VDD@
@SOURCES@
Xdut @PORTS@ @CELL@
@LOADS@
.control
set num_threads=1
tran 20p @TSTOP@
@MEAS@
.endc
.end
