* REGISTER BANK, IDLE
* Every register and half off the bus. The bank loads vbp as in the element and makes vcp.
xbank vdd 0 bus vbp vcp vcn 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd ape_regbank
