* ----------------------------------------------------------------------------
* amp.spice   cell of the datasheet test case
* ----------------------------------------------------------------------------

.subckt amp in out vdd vss
.ends amp
