* ----------------------------------------------------------------------------------------------------------------------
* hood.spice : HOOD top level, analog core and sequencer
* ----------------------------------------------------------------------------------------------------------------------
* hood_seq is defined by the bench: spice/hood_seq_cosim.spice (d_cosim). The benches on kit cells place the flow's
* final netlist, build/macro/hood_seq.spice, in its own pin order (benches/iq/logic.sp, benches/sleep_circuit.spice).

.include spice/hood_header.spice
.include spice/hood_esd.spice
.include spice/hood_pg.spice
.include spice/hood_core.spice

* Macro
.subckt hood VDD VSS VDDG VDDG_ESD VREF CLK RST_N EN QOD CSEL PG TIMEOUT
xcore VDD VSS VDDG VDDG_ESD VREF SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4 PG_RAW PG_EN DIS_ON CSEL hood_core
xseq  VDD VSS CLK RST_N EN QOD PG_RAW SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4 PG TIMEOUT PG_EN DIS_ON hood_seq
.ends hood
