* characterisation of @CELL@ beside @KIT@ at @CORNER@ (bench/characterise.py)
* Both extracted with R and C by the same Magic commands; each has its own supply and input
* source (same waveform) so that energy, leakage and input charge are measured per cell.
.lib "@MODELS@" @LIB@
.include "@NETLIST@"
.include "@KITNET@"
.option gmin=1e-15
.temp @TEMP@
* Vofs lifts both inputs to VDD for the input-high leakage point; 0 during the transient
Vofs ofs 0 0
Vind ind ofs PWL(@PWL@)
Vink ink ofs PWL(@PWL@)
Vpd pd 0 @VDD@
Vpk pk 0 @VDD@
Xd @PORTS_D@ @CELL@
Xk @PORTS_K@ @KIT@
Cd od 0 @CLOAD@
Ck ok 0 @CLOAD@
.control
op
let leak_lo_d = -i(vpd)
let leak_lo_k = -i(vpk)
print leak_lo_d leak_lo_k
alter vofs dc = @VDD@
op
let leak_hi_d = -i(vpd)
let leak_hi_k = -i(vpk)
print leak_hi_d leak_hi_k
alter vofs dc = 0
tran 5p @TSTOP@
@MEAS@
.endc
.end
