* characterisation of @CELL@ beside @KIT@ at @CORNER@ (bench/characterise.py)
* Leakage: DC point without load. Power-up: VDD ramps 0 -> VDD in 10 ns; each output carries
* a resistor R to the opposite rail (swept) and @CLOAD@; levels read 10 ns after the ramp.
.lib "@MODELS@" @LIB@
.include "@NETLIST@"
.include "@KITNET@"
.option gmin=1e-15
.temp @TEMP@
Vpd pd 0 PWL(0 0 10n @VDD@)
Vpk pk 0 PWL(0 0 10n @VDD@)
Xd @PORTS_D@ @CELL@
Xk @PORTS_K@ @KIT@
Rhd hi_d 0 1e15
Rld lo_d pd 1e15
Rhk hi_k 0 1e15
Rlk lo_k pk 1e15
Chd hi_d 0 @CLOAD@
Cld lo_d 0 @CLOAD@
Chk hi_k 0 @CLOAD@
Clk lo_k 0 @CLOAD@
.control
tran 10p 20n
meas tran leak_d AVG i(vpd) FROM=19n TO=20n
meas tran leak_k AVG i(vpk) FROM=19n TO=20n
meas tran hi0_d MIN v(hi_d) FROM=19n TO=20n
meas tran lo0_d MAX v(lo_d) FROM=19n TO=20n
foreach r @RSWEEP@
  alter rhd = $r
  alter rld = $r
  alter rhk = $r
  alter rlk = $r
  tran 10p 20n
  meas tran hi_d_$r MIN v(hi_d) FROM=19n TO=20n
  meas tran lo_d_$r MAX v(lo_d) FROM=19n TO=20n
  meas tran hi_k_$r MIN v(hi_k) FROM=19n TO=20n
  meas tran lo_k_$r MAX v(lo_k) FROM=19n TO=20n
end
.endc
.end
