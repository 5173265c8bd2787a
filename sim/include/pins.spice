* SULCA pins from digital nets

.include sim/include/logic_outputs.spice

* the macro
xdac vdd12 vdd33 0 vrefin out aen arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 sulca
