* sizing sweep @VARIANT@ at @CORNER@ (timing/sizing.py)
* Per drive N: ideal @SLEW@ ps ramp -> kit inv_N (driver, gives a realistic slew and charges the
* DUT's input) -> DUT -> 4 x kit inv_N (fanout-of-4 load); the same chain with the kit reference
* cell in place of the DUT runs beside it. All cells extracted with R and C.
.lib "@MODELS@" @LIB@
@INCLUDES@
.temp @TEMP@
Vpwr vpwr 0 @VDD@
Vin in 0 PWL(@PWL@)
@CIRCUIT@
.control
set num_threads=1
tran 5p @TSTOP@
@MEAS@
.endc
.end
