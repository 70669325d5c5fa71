* ----------------------------------------------------------------------------------------------------------------------
* hood.spice : HOOD top level, analog core and sequencer
* ----------------------------------------------------------------------------------------------------------------------
* hood_seq is defined by the bench: spice/hood_seq_cosim.spice (d_cosim) or build/syn/hood_seq.spice (kit cells).

.include spice/hood_header.spice
.include spice/hood_esd.spice
.include spice/hood_pg.spice

* Analog core
* The sequencer's outputs reach the gate drivers through kit buffers, so the drivers see real edges.
.subckt hood_core VDD VSS VDDG VDDG_ESD VREF SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4 PG_RAW PG_EN
xbuf0   ON0 SEG_ON0 VDD VSS sg13g2_buf_2
xbuf1   ON1 SEG_ON1 VDD VSS sg13g2_buf_2
xbuf2   ON2 SEG_ON2 VDD VSS sg13g2_buf_2
xbuf3   ON3 SEG_ON3 VDD VSS sg13g2_buf_2
xbuf4   ON4 SEG_ON4 VDD VSS sg13g2_buf_2
* pg_en switches the comparator's bias, one small gate: the smallest buffer
xbufe   PGE PG_EN VDD VSS sg13g2_buf_1
xheader VDD VSS VDDG ON0 ON1 ON2 ON3 ON4 hood_header
xesd    VDDG_ESD VSS hood_esd
xpg     VDD VSS VDDG VREF PGE PG_RAW hood_pg
.ends hood_core

* Macro
.subckt hood VDD VSS VDDG VDDG_ESD VREF CLK RST_N EN PG TIMEOUT
xcore VDD VSS VDDG VDDG_ESD VREF SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4 PG_RAW PG_EN hood_core
xseq  VDD VSS CLK RST_N EN PG_RAW SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4 PG TIMEOUT PG_EN hood_seq
.ends hood
