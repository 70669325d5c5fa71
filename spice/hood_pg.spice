* ----------------------------------------------------------------------------------------------------------------------
* hood_pg.spice : power-good block, rail divider and comparator
* ----------------------------------------------------------------------------------------------------------------------
* hood_div and hood_pgcmp are xschem leaves (build/xschem), as the configuration's library gives them.

* The divider loads the rail only, so it draws nothing while the lane sleeps; PG_EN low turns the comparator off.
.subckt hood_pg VDD VSS VDDG VREF PG_EN PG_RAW
xdiv    VDDG TAP VSS hood_div
xpgcmp  VDD VSS TAP VREF PG_EN PG_RAW hood_pgcmp
.ends hood_pg
