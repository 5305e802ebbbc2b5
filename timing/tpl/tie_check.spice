* simcheck @CELL@ at @CORNER@: tie DC test (timing/simcheck.py)
* Power-up: VPWR ramps 0 -> VDD in 10 ns and holds; each output carries @RLOAD@ to the opposite rail
* and @CLOAD@ to ground. Levels (min and max of each) are read after the supply has been stable for 10 ns.
.lib "@MODELS@" @LIB@
.include "@NETLIST@"
.option gmin=1e-15
.temp @TEMP@
Vpwr vpwr 0 PWL(0 0 10n @VDD@)
Xdut @PORTS@ @CELL@
Rhi HI 0 @RLOAD@
Rlo LO vpwr @RLOAD@
Chi HI 0 @CLOAD@
Clo LO 0 @CLOAD@
.control
set num_threads=1
tran 10p 20n
meas tran hi_0_min MIN v(HI) FROM=19n TO=20n
meas tran hi_0_max MAX v(HI) FROM=19n TO=20n
meas tran lo_0_min MIN v(LO) FROM=19n TO=20n
meas tran lo_0_max MAX v(LO) FROM=19n TO=20n
.endc
.end
